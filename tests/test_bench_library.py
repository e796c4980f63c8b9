import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

DIVIDER = """\
divider
v1 in 0 1.2
r1 in out 1k
r2 out 0 {lower}
.control
op
let ratio = v(out) / v(in)
echo "ratio = $&ratio"
.endc
.end
"""

# a transient long enough to take some tenths of a CPU second
RINGING = """\
ringing
v1 in 0 pulse(0 1 0 10p 10p 1n 2n)
r1 in out 10
l1 out mid 1n
c1 mid 0 1p
.control
tran 1p 2u
echo "done = 1"
.endc
.end
"""


def execute(folders, workers=2):
    names = " ".join(str(folder) for folder in folders)
    script = (f"source {ROOT / 'benches' / 'lib' / 'ngspice.tcl'}\n"
              f"set before [cpu_seconds]\n"
              f"if {{[catch {{ngspice::execute {{{names}}} {workers}}} message]}} {{ puts stderr $message; exit 1 }}\n"
              f"foreach folder {{{names}}} {{ puts \"$folder [ngspice::figures $folder]\" }}\n"
              f"puts \"spent [expr {{[cpu_seconds] - $before}}]\"\n")
    path = Path(folders[0]).parent / "execute.tcl"
    path.write_text(script)
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(result.stderr)
    return result.stdout


def prepare(tmp_path, name, text):
    path = tmp_path / name
    path.mkdir()
    (path / "run.sp").write_text(text)
    (path / ".spiceinit").write_text("set num_threads=1\n")
    (path / "deck.name").write_text(name)
    return path


def test_runs_give_their_own_figures(tmp_path):
    first = prepare(tmp_path, "first", DIVIDER.format(lower="1k"))
    second = prepare(tmp_path, "second", DIVIDER.format(lower="3k"))
    output = execute([first, second])
    assert f"{first} ratio 0.5" in output
    assert f"{second} ratio 0.75" in output


def test_cpu_of_each_run_is_counted(tmp_path):
    folders = [prepare(tmp_path, f"ringing{index}", RINGING) for index in range(2)]
    output = execute(folders)
    spent = float(output.split("spent ")[1])
    runs = [float((folder / "run.cpu").read_text()) for folder in folders]
    assert min(runs) > 0.05
    assert spent >= 0.9 * sum(runs)


def test_missing_deck_fails(tmp_path):
    good = prepare(tmp_path, "good", DIVIDER.format(lower="1k"))
    bad = prepare(tmp_path, "bad", DIVIDER.format(lower="1k"))
    (bad / "run.sp").unlink()
    with pytest.raises(RuntimeError, match="bad"):
        execute([good, bad])


def test_error_line_fails(tmp_path):
    path = prepare(tmp_path, "error", DIVIDER.format(lower="1k").replace(
        'echo "ratio', 'echo "Error: no ratio"\necho "ratio'))
    with pytest.raises(RuntimeError, match="reported 'Error'"):
        execute([path])
