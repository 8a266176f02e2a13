# ------------------------------------------------------------------------------
# test_latchup.py   substrate-tie distance of the drawn blocks (rule LU.b)
# ------------------------------------------------------------------------------
# scripts/latchup.py runs under the Python that has the klayout module,
# named by KLAYOUT_PY (the Makefile passes it). The cases are boxes in text,
# written to GDS here.
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases" / "latchup"
BLOCKS = ["sokbias_ref", "sokbias_master", "sokbias_pixbias"]
KLAYOUT_PY = os.environ.get("KLAYOUT_PY", sys.executable)

WRITE_GDS = """
import sys, klayout.db as db
layout = db.Layout(); layout.dbu = 0.001
top = layout.create_cell("CASE")
for line in open(sys.argv[1]):
    words = line.split("#")[0].split()
    if not words:
        continue
    layer, datatype = int(words[0]), int(words[1])
    x1, y1, x2, y2 = (float(w) for w in words[2:6])
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[2])
"""


def latchup(*paths):
    return subprocess.run([KLAYOUT_PY, str(ROOT / "scripts" / "latchup.py"), *map(str, paths)],
                          capture_output=True, text=True, timeout=300)


def case(name, tmp_path):
    gds = tmp_path / (name + ".gds")
    subprocess.run([KLAYOUT_PY, "-c", WRITE_GDS, str(CASES / (name + ".boxes")), str(gds)],
                   check=True, timeout=60)
    return latchup(gds)


@pytest.mark.parametrize("block", BLOCKS)
def test_every_part_of_the_nmos_diffusion_is_near_a_tie(block):
    path = ROOT / "build" / "layout" / (block + ".gds")
    if not path.is_file():
        pytest.fail("%s is missing; run make layout" % path.relative_to(ROOT))
    run = latchup(path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "0 parts over 20.0 um" in run.stdout


def test_finger_tied_at_one_end_is_caught(tmp_path):
    run = case("finger_one_end", tmp_path)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "1 parts over 20.0 um" in run.stdout


def test_finger_tied_at_both_ends_passes(tmp_path):
    run = case("finger_both_ends", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr


def test_distance_is_measured_off_the_axes(tmp_path):
    run = case("diagonal", tmp_path)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "1 parts over 20.0 um" in run.stdout
    assert "(15,-16;16,-15)" in run.stdout


def test_missing_layout_is_no_pass(tmp_path):
    run = latchup(tmp_path / "none.gds")
    assert run.returncode == 2
