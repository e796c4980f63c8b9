import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

CELLS = """\
* the cells of one bench
.subckt buffer IN OUT VDD VSS
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt stage IN OUT VDD VSS
x1 IN MID VDD VSS buffer
x2 MID OUT VDD VSS buffer
.ends
.subckt unused A B
R1 A B 1k
.ends
"""

DECK = """\
stage: one stage
* tt
.lib models.lib mos_tt
.include extra.spice
{cells}
vdd vdd 0 1.2
xdut in out vdd 0 stage
+ m=1
.end
"""


def key(folder):
    script = (f"source {ROOT / 'benches' / 'lib' / 'ngspice.tcl'}\n"
              f"if {{[catch {{puts [ngspice::key {folder}]}} message]}} {{ puts stderr $message; exit 1 }}\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(result.stderr)
    return result.stdout.strip()


def folder(tmp_path, name, cells=CELLS, extra="rload out 0 10k\n", title="stage: one stage"):
    path = tmp_path / name
    path.mkdir()
    (path / "run.sp").write_text(DECK.format(cells=cells).replace("stage: one stage", title))
    (path / "extra.spice").write_text(extra)
    (path / ".spiceinit").write_text("set num_threads=1\n")
    return path


def test_comments_and_unreached_cells_keep_the_key(tmp_path):
    base = key(folder(tmp_path, "base"))
    assert key(folder(tmp_path, "comment", cells=CELLS.replace("one bench", "another bench"))) == base
    assert key(folder(tmp_path, "unused", cells=CELLS.replace("R1 A B 1k", "R1 A B 2k"))) == base


def test_reached_cells_includes_and_title_change_the_key(tmp_path):
    base = key(folder(tmp_path, "base"))
    # a cell two levels down
    assert key(folder(tmp_path, "buffer", cells=CELLS.replace("w=1u", "w=2u"))) != base
    assert key(folder(tmp_path, "extra", extra="rload out 0 20k\n")) != base
    assert key(folder(tmp_path, "title", title="stage: another deck")) != base


def test_continuation_lines_count(tmp_path):
    base = folder(tmp_path, "base")
    other = tmp_path / "other"
    shutil.copytree(base, other)
    (other / "run.sp").write_text((base / "run.sp").read_text().replace("+ m=1", "+ m=2"))
    assert key(base) != key(other)


def test_missing_include_fails(tmp_path):
    path = folder(tmp_path, "base")
    (path / "extra.spice").unlink()
    with pytest.raises(RuntimeError, match="extra.spice"):
        key(path)
