# ------------------------------------------------------------------------------
# test_layout.py   centroids and end dummies of the drawn blocks
# ------------------------------------------------------------------------------
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"

DRAWN = ["sokbias_ref", "sokbias_master"]


def read_centroids(path):
    """Arrays and their groups from a centroid file written by a layout script."""
    arrays = {}
    groups = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "array" and len(words) == 7:
                name = words[1]
                if name in arrays:
                    raise ValueError("array %s twice" % name)
                cx, cy, pitch = (float(w) for w in words[2:5])
                low, high = (int(w) for w in words[5:7])
                if pitch <= 0:
                    raise ValueError("pitch %g" % pitch)
                arrays[name] = {"cx": cx, "cy": cy, "pitch": pitch, "low": low, "high": high}
            elif words[0] == "group" and len(words) == 5:
                groups.append((words[1], words[2], float(words[3]), float(words[4])))
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise ValueError("%s:%d: %s: %s" % (path, number, error, line)) from None
    if not arrays:
        raise ValueError("%s: no array" % path)
    for array, name, _, _ in groups:
        if array not in arrays:
            raise ValueError("%s: group %s names no array %s" % (path, name, array))
    for name in arrays:
        if not any(group[0] == name for group in groups):
            raise ValueError("%s: array %s has no group" % (path, name))
    return arrays, groups


def problems(path):
    arrays, groups = read_centroids(path)
    found = []
    for name, array in arrays.items():
        for end in ("low", "high"):
            if array[end] < 1:
                found.append("array %s has no dummy at its %s end" % (name, end))
    for array, name, cx, cy in groups:
        centre = arrays[array]
        offset = math.hypot(cx - centre["cx"], cy - centre["cy"])
        if offset > centre["pitch"]:
            found.append("group %s of %s lies %.3f um from the centre, more than one pitch (%.3f um)"
                         % (name, array, offset, centre["pitch"]))
    return found


@pytest.mark.parametrize("block", DRAWN)
def test_drawn_block_is_centred_with_end_dummies(block):
    path = ROOT / "build" / "layout" / (block + ".centroids")
    if not path.is_file():
        pytest.fail("%s is missing; run make layout" % path.relative_to(ROOT))
    assert problems(path) == []


def test_off_centre_group_and_missing_dummy_are_caught():
    found = problems(CASES / "layout_faults.centroids")
    assert len(found) == 2
    assert any("group R1 of RES" in text for text in found)
    assert any("array PMOS has no dummy at its high end" in text for text in found)


def test_group_within_one_pitch_passes(tmp_path):
    path = tmp_path / "near.centroids"
    path.write_text("array RES 40.0 6.4 1.2 2 2\ngroup RES R1 40.6 6.4\n")
    assert problems(path) == []


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.centroids"
    path.write_text("array RES 40.0 6.4 1.2 2\ngroup RES R1 40.6 6.4\n")
    with pytest.raises(ValueError):
        problems(path)
    path.write_text("")
    with pytest.raises(ValueError):
        problems(path)
