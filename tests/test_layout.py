# ------------------------------------------------------------------------------
# test_layout.py   centroids and end dummies of the drawn blocks
# ------------------------------------------------------------------------------
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"

# arrays of whole units in each drawn block, held within half a pitch
UNIT_ARRAYS = {
    "sokbias_ref":     {"CORE"},
    "sokbias_master":  set(),
    "sokbias_pixbias": set(),
}


def read_centroids(path):
    """Arrays and their groups from a centroid file written by a layout script."""
    arrays = {}
    groups = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "array" and len(words) in (7, 8):
                name = words[1]
                if name in arrays:
                    raise ValueError("array %s twice" % name)
                cx, cy, pitch = (float(w) for w in words[2:5])
                low, high = (int(w) for w in words[5:7])
                if pitch <= 0:
                    raise ValueError("pitch %g" % pitch)
                if len(words) == 8 and words[7] != "units":
                    raise ValueError("unknown array kind %s" % words[7])
                arrays[name] = {"cx": cx, "cy": cy, "pitch": pitch, "low": low, "high": high,
                                "units": len(words) == 8}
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
        if centre["units"]:
            limit, rule = centre["pitch"] / 2, "half a pitch"
        else:
            limit, rule = centre["pitch"], "one pitch"
        if offset > limit:
            found.append("group %s of %s lies %.3f um from the centre, more than %s (%.3f um)"
                         % (name, array, offset, rule, limit))
    return found


@pytest.mark.parametrize("block", sorted(UNIT_ARRAYS))
def test_drawn_block_is_centred_with_end_dummies(block):
    path = ROOT / "build" / "layout" / (block + ".centroids")
    if not path.is_file():
        pytest.fail("%s is missing; run make layout" % path.relative_to(ROOT))
    arrays, _ = read_centroids(path)
    assert {name for name, array in arrays.items() if array["units"]} == UNIT_ARRAYS[block]
    assert problems(path) == []


def test_off_centre_groups_and_missing_dummy_are_caught():
    found = problems(CASES / "layout_faults.centroids")
    assert len(found) == 3
    assert any("group R1 of RES" in text for text in found)
    assert any("array PMOS has no dummy at its high end" in text for text in found)
    assert any("group M1 of CORE" in text and "half a pitch" in text for text in found)


def test_group_within_one_pitch_passes(tmp_path):
    path = tmp_path / "near.centroids"
    path.write_text("array RES 40.0 6.4 1.2 2 2\ngroup RES R1 40.6 6.4\n")
    assert problems(path) == []


def test_unit_array_holds_groups_to_half_a_pitch(tmp_path):
    path = tmp_path / "core.centroids"
    path.write_text("array CORE 35.75 93.4 11.0 1 1 units\ngroup CORE M2 40.75 93.4\n")
    assert problems(path) == []
    path.write_text("array CORE 35.75 93.4 11.0 1 1 units\ngroup CORE M2 42.75 93.4\n")
    assert len(problems(path)) == 1
    path.write_text("array CORE 35.75 93.4 11.0 1 1\ngroup CORE M2 42.75 93.4\n")
    assert problems(path) == []


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.centroids"
    path.write_text("array RES 40.0 6.4 1.2 2\ngroup RES R1 40.6 6.4\n")
    with pytest.raises(ValueError):
        problems(path)
    path.write_text("")
    with pytest.raises(ValueError):
        problems(path)
    path.write_text("group CORE M1 35.75 93.4\narray CORE 35.75 93.4 11.0 1 1 unit\n")
    with pytest.raises(ValueError, match=r"garbled\.centroids:2: unknown array kind unit"):
        problems(path)
