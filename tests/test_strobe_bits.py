import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "strobe_dly_standin.sp"
LIBRARY = ROOT / "benches" / "lib"

# the stand-in's rising delays in ps, as its parameters set them
DELAY0 = 1250.0
WEIGHTS = (13.1, 26.3, 51.7, 104.9, 203.3, 412.7)
PAIR54 = -9.7
FALL = 37.0
SLOW = 83.0
BIT_CODES = (0, 1, 2, 4, 8, 16, 32, 48, 63)


def standin_delay(code):
    delay = DELAY0 + sum(weight for bit, weight in enumerate(WEIGHTS) if code >> bit & 1)
    return delay + (PAIR54 if code & 48 == 48 else 0.0)


def control_block():
    text = (ROOT / "benches" / "strobe_dly.sp").read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert match, "benches/strobe_dly.sp has no control block"
    return match.group(0)


def tcl(script):
    # tclsh goes on after an error in a script on its input, so the script ends it
    script = f"if {{[catch {{\n{script}\n}} message]}} {{ puts stderr $message; exit 1 }}\n"
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(result.stderr)
    return result.stdout


def run_standin(folder, params, control=None):
    """The bench's control block on the stand-in line, through the bench library."""
    folder.mkdir()
    deck = STANDIN.read_text() + f".param {params}\n" + (control or control_block()) + "\n.end\n"
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.name").write_text(STANDIN.name)
    output = tcl(f"source {LIBRARY / 'ngspice.tcl'}\n"
                 f"ngspice::execute {{{folder}}}\n"
                 f"dict for {{name value}} [ngspice::figures {{{folder}}}] {{ puts \"$name $value\" }}\n")
    return {name: float(value) for name, value in (line.split() for line in output.splitlines())}


def delays(figures):
    found = {}
    for name, value in figures.items():
        match = re.fullmatch(r"delay_code_(\d+)_ps", name)
        if match:
            found[int(match.group(1))] = value
    return found


def test_bit_codes_read_their_rising_delays(tmp_path):
    figures = run_standin(tmp_path / "bits", "halfrate=0 bits=1")
    measured = delays(figures)
    assert sorted(measured) == list(BIT_CODES)
    for code in BIT_CODES:
        assert measured[code] == pytest.approx(standin_delay(code), abs=0.2), code
    assert "range_ps" not in figures


@pytest.mark.parametrize("planted, slow_codes", [
    (("if switched > 7.5", "if switched > 99"), (16, 63)),
    (("let start = tc + 3n", "let start = tc + 1n"), (63,)),
])
def test_early_edges_are_caught_when_read(tmp_path, planted, slow_codes):
    # planted: codes read before the stand-in has settled
    control = control_block()
    assert planted[0] in control
    measured = delays(run_standin(tmp_path / "early", "halfrate=0 bits=1", control.replace(*planted)))
    for code in BIT_CODES:
        expected = standin_delay(code) + (SLOW if code in slow_codes else 0.0)
        assert measured[code] == pytest.approx(expected, abs=0.2), code


def test_all_codes_and_their_figures(tmp_path):
    figures = run_standin(tmp_path / "all", "halfrate=0 bits=0")
    measured = delays(figures)
    assert sorted(measured) == list(range(64))
    for code in range(64):
        assert measured[code] == pytest.approx(standin_delay(code), abs=0.2), code
    assert figures["range_ps"] == pytest.approx(standin_delay(63) - DELAY0, abs=0.2)
    assert figures["step_max_ps"] == pytest.approx(WEIGHTS[3] - sum(WEIGHTS[:3]), abs=0.2)
    assert figures["step_min_ps"] == pytest.approx(PAIR54 + WEIGHTS[4] - sum(WEIGHTS[:4]), abs=0.2)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["duty_error_ps"] == pytest.approx(FALL, abs=0.2)
    assert figures["power_mw"] == pytest.approx(1.44, rel=1e-3)


def test_missing_edge_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_standin(tmp_path / "garbled", "halfrate=0 bits=1 garble=1")
    assert "Error: code 32 has an edge missing" in (tmp_path / "garbled" / "run.log").read_text()


def test_half_rate_needs_every_code(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_standin(tmp_path / "hs", "halfrate=1 bits=1")
    assert "Error: the HS part needs" in (tmp_path / "hs" / "run.log").read_text()


# a line of 16 equal stages: stage delay in ps against the plate units that it
# carries, DLY5 two units and DLY4 one on every stage, DLY3 to DLY0 one on 8,
# 4, 2 and 1 stages, the last stage none
STAGE = (0.0, 14.5, 28.7, 41.9, 53.6)
LOW_BITS = [3] * 8 + [2] * 4 + [1] * 2 + [0] + [None]


def stage_line(code, stage=STAGE, delay0=1705.1):
    delay = delay0
    for low in LOW_BITS:
        units = 2 * (code >> 5 & 1) + (code >> 4 & 1) + (0 if low is None else code >> low & 1)
        delay += stage[units]
    return delay


def table(measured):
    pairs = " ".join(f"{code} {value}" for code, value in measured.items())
    output = tcl(f"source {LIBRARY / 'line.tcl'}\nputs [line_delays {{{pairs}}}]\n")
    return [float(value) for value in output.split()]


def test_table_of_a_line_of_equal_stages():
    built = table({code: stage_line(code) for code in BIT_CODES})
    assert len(built) == 64
    for code in range(64):
        assert built[code] == pytest.approx(stage_line(code), abs=0.01), code


def test_table_of_additive_weights():
    linear = tuple(14.5 * units for units in range(5))
    built = table({code: stage_line(code, linear, 1000.0) for code in BIT_CODES})
    weights = [14.5 * 1, 14.5 * 2, 14.5 * 4, 14.5 * 8, 14.5 * 16, 14.5 * 32]
    for code in range(64):
        expected = 1000.0 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        assert built[code] == pytest.approx(expected, abs=0.01), code


def test_table_needs_every_code():
    measured = {code: stage_line(code) for code in BIT_CODES if code != 48}
    with pytest.raises(RuntimeError, match="no delay at code 48"):
        table(measured)


def test_table_refuses_an_unread_delay():
    measured = {code: stage_line(code) for code in BIT_CODES}
    measured[4] = "1705.1x"
    with pytest.raises(RuntimeError, match="code 4"):
        table(measured)


def test_table_refuses_a_line_that_does_not_rise():
    measured = {code: stage_line(code) for code in BIT_CODES}
    measured[16] = measured[0]
    with pytest.raises(RuntimeError, match="do not rise"):
        table(measured)
