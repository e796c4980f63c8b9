import json

import numpy as np
import pytest

from model.link import LinkModel, LinkDataError, StepResponse, UI, clock_path_delay
from model.prbs import PERIOD


def ideal_step(delay, swing_mv, crosstalk_mv=0.0, fall_lag=0.0):
    """A full-swing step that rises in 20 ps after delay and falls fall_lag
    later, neighbours adding crosstalk_mv for one UI."""
    time = np.arange(0.0, 8e-9, 1e-12)
    victim = swing_mv * np.clip((time - delay) / 20e-12, 0, 1)
    fall = -swing_mv * np.clip((time - delay - fall_lag) / 20e-12, 0, 1)
    bump = crosstalk_mv * ((time > delay) & (time < delay + UI))
    return StepResponse(time, victim, fall, [bump, bump.copy()], -150.0)


DAC_STEP_MV = 470.0 / 127
TABLE_CODES = [0, 16, 32, 48, 64, 80, 96, 112, 127]


def threshold_table(centres=(-3.0, 1.5, 4.0), gain=1.0, gain_neg=0.9):
    """Flips of three slicers at the table's codes: each slicer's own flip at
    code 64, gain above it and gain_neg below it."""
    difference = (np.array(TABLE_CODES) - 64) * DAC_STEP_MV
    shape = np.where(difference >= 0, gain, gain_neg) * difference
    return {"threshold_codes": list(TABLE_CODES),
            "threshold_table_mv": [list(centre + shape) for centre in centres],
            "threshold_centre_mv": list(centres)}


def link_with(step, delays=None, offsets=None, aperture=0.0):
    if delays is None:
        delays = np.linspace(100e-12, 700e-12, 64)
    if offsets is None:
        offsets = np.zeros((2, 3))
    return LinkModel(steps=[step] * 8, clock_delay_s=delays, offset_mv=offsets, aperture_s=aperture,
                     **threshold_table())


def test_ideal_step_samples_are_the_levels():
    link = link_with(ideal_step(300e-12, 300.0))
    for delay in (10, 40):
        samples = link.sample(3, delay)
        assert samples == pytest.approx(-150.0 + 100.0 * link.symbols, abs=1e-6)


def test_halving_the_swing_halves_the_step():
    full = link_with(ideal_step(300e-12, 300.0)).sample(0, 20)
    half = link_with(ideal_step(300e-12, 150.0)).sample(0, 20)
    assert np.ptp(half) == pytest.approx(np.ptp(full) / 2)


def test_crosstalk_adds_to_the_victim():
    quiet = link_with(ideal_step(300e-12, 300.0)).sample(0, 20)
    noisy = link_with(ideal_step(300e-12, 300.0, crosstalk_mv=10.0)).sample(0, 20)
    difference = noisy - quiet
    assert difference.max() > 5 and difference.min() < -5
    assert np.all(np.abs(difference) <= 20 + 1e-9)


def test_later_clock_samples_later_symbol():
    link = link_with(ideal_step(300e-12, 300.0))
    assert link.sampling_offset(63) - link.sampling_offset(0) == pytest.approx(600e-12)


def test_falls_take_the_fall_response():
    link = link_with(ideal_step(300e-12, 300.0, fall_lag=30e-12))
    symbols = link.victim_symbols
    launches = link.first_instant + np.arange(PERIOD)
    rises = [j for j in launches if symbols[j] > symbols[j - 1]]
    falls = [j for j in launches if symbols[j] < symbols[j - 1]]
    assert rises and falls

    # halfway through each transition 10 ps into the rise's ramp, 40 ps into the fall's
    for launches, lag in ((rises, 310e-12), (falls, 340e-12)):
        launches = np.array(launches)
        middle = -150.0 + 50.0 * (symbols[launches] + symbols[launches - 1])
        assert link.waveform(0, launches * UI + lag) == pytest.approx(middle, abs=1e-6)


def test_aperture_delays_the_sampling_instant():
    step = ideal_step(300e-12, 300.0)
    assert (link_with(step, aperture=17.6e-12).sampling_offset(5)
            - link_with(step).sampling_offset(5)) == pytest.approx(17.6e-12)
    with pytest.raises(LinkDataError):
        link_with(step, aperture=17.6)


def test_garbled_inputs_fail():
    step = ideal_step(300e-12, 300.0)
    with pytest.raises(LinkDataError):
        link_with(step, offsets=np.zeros((3, 2)))
    with pytest.raises(LinkDataError):
        link_with(step, delays=np.array([np.nan, 1e-10]))
    with pytest.raises(LinkDataError):
        LinkModel(steps=[step] * 7, clock_delay_s=np.linspace(0, 1e-10, 64),
                  offset_mv=np.zeros((2, 3)), **threshold_table())
    link = link_with(step)
    with pytest.raises(LinkDataError):
        link.sample(8, 0)


def strobe_table(path, launch, clock_delay, sp_lag=25e-12, early_delay=None, drift=0.0):
    """SP and CLK0 of the strobe path: SP's source starts to fall at launch +
    k ns, its 40 ps edge reaching the pin sp_lag later at half swing, and
    CLK0 rising clock_delay after each source edge start (early_delay before
    the line settles, drift ps more at each late edge)."""
    time = np.arange(0, 18e-9, 2e-12)
    edges = launch + np.arange(15) * 1e-9
    corners = [(0.0, 1.2)]
    for edge in edges + sp_lag - 20e-12:
        corners += [(edge, 1.2), (edge + 40e-12, 0.0), (edge + 0.5e-9, 0.0), (edge + 0.54e-9, 1.2)]
    sp = np.interp(time, *zip(*corners))
    delays = np.full(edges.size, clock_delay) + drift * np.maximum(np.arange(edges.size) - 5, 0)
    if early_delay is not None:
        delays[:5] = early_delay
    clock = np.zeros(time.size)
    for edge, delay in zip(edges, delays):
        clock[(time >= edge + delay) & (time < edge + delay + 0.5e-9)] = 1.2
    rows = "\n".join(f"{t:.6e} {c:.3f} {s:.4f}" for t, c, s in zip(time, clock, sp))
    path.write_text("time v(clk0) v(sp)\n" + rows + "\n")
    return path


def test_clock_path_delay_from_the_source_edge(tmp_path):
    path = strobe_table(tmp_path / "strobe.txt", 3e-9, 0.37e-9, early_delay=0.45e-9)
    assert clock_path_delay(path, 3e-9, 1.2) == pytest.approx(0.37e-9, abs=2e-12)
    path = strobe_table(tmp_path / "strobe.txt", 3e-9, 0.97e-9)
    assert clock_path_delay(path, 3e-9, 1.2) == pytest.approx(0.97e-9, abs=2e-12)


def test_clock_path_delay_fails_on_a_bad_strobe(tmp_path):
    # SP late on its source, a launch time that is not the bench's, the line still moving
    path = strobe_table(tmp_path / "strobe.txt", 3e-9, 0.37e-9, sp_lag=60e-12)
    with pytest.raises(LinkDataError):
        clock_path_delay(path, 3e-9, 1.2)
    path = strobe_table(tmp_path / "strobe.txt", 3e-9, 0.37e-9)
    with pytest.raises(LinkDataError):
        clock_path_delay(path, 3.5e-9, 1.2)
    path = strobe_table(tmp_path / "strobe.txt", 3e-9, 0.37e-9, drift=3e-12)
    with pytest.raises(LinkDataError):
        clock_path_delay(path, 3e-9, 1.2)
    path.write_text("time v(clk0) v(sp)\n0 0 0\n1e-12 0 0\n2e-12 0 0\n")
    with pytest.raises(LinkDataError):
        clock_path_delay(path, 3e-9, 1.2)
    path.write_text("time v(clk0)\n0 0\n1e-12 0\n2e-12 0\n")
    with pytest.raises(LinkDataError):
        clock_path_delay(path, 3e-9, 1.2)


def step_table(path, fall_lag=25e-12, fall_mv=-290.0, fall_tail_mv=0.0, launches=(1e-9, 7e-9, 13e-9, 19e-9)):
    """A step bench output: the victim rises 300 mV at the first launch, the
    neighbours add 10 and 20 mV, and the victim falls fall_mv, fall_lag late,
    drifting fall_tail_mv more from 2 to 4 ns after."""
    time = np.arange(0, 25e-9, 5e-12)
    victim, left, right, fall = launches

    def ramp(start, size):
        return size * np.clip((time - start) / 20e-12, 0, 1)

    wave = -150.0 + ramp(victim, 300.0) + ramp(left, 10.0) + ramp(right, 20.0) + ramp(fall + fall_lag, fall_mv)
    wave += fall_tail_mv * np.clip((time - fall - 2e-9) / 2e-9, 0, 1)
    rows = "\n".join(f"{t:.6e} {v * 1e-3:.6f} 0" for t, v in zip(time, wave))
    path.write_text("time vdiff v(dq)\n" + rows + "\n")
    return path


def test_step_keeps_the_fall_at_the_rise_swing(tmp_path):
    path = step_table(tmp_path / "step.txt")
    step = StepResponse.from_bench(path, [1e-9, 7e-9, 13e-9, 19e-9])
    assert step.victim[-1] == pytest.approx(300.0, abs=0.1)
    assert step.victim_fall[-1] == pytest.approx(-300.0, abs=0.1)
    assert step.neighbours[0][-1] == pytest.approx(10.0, abs=0.1)
    assert step.neighbours[1][-1] == pytest.approx(20.0, abs=0.1)
    rise = step.time[np.argmax(step.victim >= 150.0)]
    fall = step.time[np.argmax(step.victim_fall <= -150.0)]
    assert rise == pytest.approx(10e-12, abs=1.5e-12)
    assert fall == pytest.approx(35e-12, abs=1.5e-12)


def test_fall_tail_follows_the_rise(tmp_path):
    path = step_table(tmp_path / "step.txt", fall_mv=-300.0, fall_tail_mv=-8.0)
    step = StepResponse.from_bench(path, [1e-9, 7e-9, 13e-9, 19e-9])
    late = step.time > 3e-9
    assert step.victim_fall[late] == pytest.approx(-step.victim[late])
    assert step.victim_fall[step.time < 2e-9][-1] == pytest.approx(-300.0 * 300.0 / 304.0, abs=0.2)


def test_step_fails_without_its_fall(tmp_path):
    path = step_table(tmp_path / "step.txt")
    with pytest.raises(LinkDataError):
        StepResponse.from_bench(path, [1e-9, 7e-9, 13e-9])
    with pytest.raises(LinkDataError):
        StepResponse.from_bench(path, [1e-9, 7e-9, 13e-9, 26e-9])
    path = step_table(tmp_path / "step.txt", fall_mv=290.0)
    with pytest.raises(LinkDataError):
        StepResponse.from_bench(path, [1e-9, 7e-9, 13e-9, 19e-9])
    path = step_table(tmp_path / "step.txt", fall_mv=-150.0)
    with pytest.raises(LinkDataError):
        StepResponse.from_bench(path, [1e-9, 7e-9, 13e-9, 19e-9])


def blocks_folder(folder, **changes):
    step_table(folder / "step.txt")
    strobe_table(folder / "strobe.txt", 3e-9, 0.37e-9)
    blocks = {"launches": [1e-9, 7e-9, 13e-9, 19e-9], "step_files": ["step.txt"] * 8,
              "strobe_file": "strobe.txt", "strobe_launch": 3e-9, "strobe_code": 32,
              "line_delays_ps": [100.0 + 10.0 * code for code in range(64)],
              "offset_mv": [[0, 0, 0], [0, 0, 0]], "aperture_ps": 17.6, "vdd": 1.2, "vddq": 1.2,
              **threshold_table()}
    blocks.update(changes)
    for name in [name for name, value in blocks.items() if value is None]:
        del blocks[name]
    (folder / "blocks.json").write_text(json.dumps(blocks))
    return folder


def test_clock_delay_is_referred_to_the_strobe_code(tmp_path):
    link = LinkModel.from_folder(blocks_folder(tmp_path))
    assert link.clock_delay_s[32] == pytest.approx(0.37e-9, abs=2e-12)
    assert link.clock_delay_s[0] == pytest.approx(0.05e-9, abs=2e-12)
    assert link.aperture_s == pytest.approx(17.6e-12)

    # code 0 is folded into the first clock period
    link = LinkModel.from_folder(blocks_folder(tmp_path, line_delays_ps=[20.0 * code for code in range(64)]))
    assert link.clock_delay_s[0] == pytest.approx(0.73e-9, abs=2e-12)
    assert link.clock_delay_s[32] == pytest.approx(1.37e-9, abs=2e-12)


def test_from_folder_fails_on_missing_entries(tmp_path):
    for name in ("aperture_ps", "strobe_code", "threshold_codes", "threshold_table_mv", "threshold_centre_mv"):
        with pytest.raises(LinkDataError):
            LinkModel.from_folder(blocks_folder(tmp_path, **{name: None}))
    with pytest.raises(LinkDataError):
        LinkModel.from_folder(blocks_folder(tmp_path, strobe_code=64))


def test_thresholds_follow_the_table(tmp_path):
    link = LinkModel.from_folder(blocks_folder(tmp_path))
    for bank in (0, 1):
        for level in range(3):
            assert link.threshold_mv(bank, level, 64) == pytest.approx(0.0, abs=1e-9)
            assert link.threshold_mv(bank, level, 127) == pytest.approx(63 * DAC_STEP_MV, abs=0.1)
            assert link.threshold_mv(bank, level, 0) == pytest.approx(-64 * 0.9 * DAC_STEP_MV, abs=0.1)

    # codes between the measured ones, on either side of the centre
    assert link.threshold_mv(1, 2, 40) == pytest.approx(-24 * 0.9 * DAC_STEP_MV, abs=0.1)
    assert link.threshold_mv(0, 0, 120) == pytest.approx(56 * DAC_STEP_MV, abs=0.1)
    assert link.threshold_mv(0, 1, 70) == pytest.approx(6 * DAC_STEP_MV, abs=0.1)
    with pytest.raises(LinkDataError):
        link.threshold_mv(0, 1, 128)


def test_thresholds_of_another_gain(tmp_path):
    # gains swapped: 0.9 above the centre and 1.0 below it
    link = LinkModel.from_folder(blocks_folder(tmp_path, **threshold_table(gain=0.9, gain_neg=1.0)))
    assert link.threshold_mv(0, 1, 127) == pytest.approx(63 * 0.9 * DAC_STEP_MV, abs=0.1)
    assert link.threshold_mv(0, 1, 0) == pytest.approx(-64 * DAC_STEP_MV, abs=0.1)


def test_garbled_threshold_tables_fail(tmp_path):
    good = threshold_table()
    rows = good["threshold_table_mv"]
    falling = [row[:4] + [row[3] - 1.0] + row[5:] for row in rows]
    nan = [list(row) for row in rows]
    nan[1][6] = float("nan")
    for changes in ({"threshold_table_mv": falling},
                    {"threshold_codes": TABLE_CODES[:-1], "threshold_table_mv": [row[:-1] for row in rows]},
                    {"threshold_codes": TABLE_CODES[1:], "threshold_table_mv": [row[1:] for row in rows]},
                    {"threshold_codes": [0, 16, 32, 48, 64, 96, 80, 112, 127]},
                    {"threshold_table_mv": nan},
                    {"threshold_table_mv": rows[:2]},
                    {"threshold_table_mv": rows + [rows[0]]},
                    {"threshold_table_mv": [rows[0], rows[1], rows[2][:-1]]},
                    {"threshold_centre_mv": [0.0, 0.0]},
                    {"threshold_centre_mv": [0.0, 0.0, 500.0]}):
        with pytest.raises(LinkDataError):
            LinkModel.from_folder(blocks_folder(tmp_path, **changes))


@pytest.mark.parametrize("code, shift", [(0, 0), (40, 1), (63, 2)])
def test_symbols_follow_the_eye_that_a_code_samples(code, shift):
    link = link_with(ideal_step(300e-12, 300.0), delays=np.linspace(100e-12, 1100e-12, 64))
    symbols = link.symbols_at(code)
    assert (symbols == link.victim_symbols[link.first_instant + np.arange(2 * PERIOD) + shift]).all()
    assert link.sample(2, code) == pytest.approx(-150.0 + 100.0 * symbols, abs=1e-6)
