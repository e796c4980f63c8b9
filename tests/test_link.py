import numpy as np
import pytest

from model.link import LinkModel, LinkDataError, StepResponse, UI, clock_path_delay


def ideal_step(delay, swing_mv, crosstalk_mv=0.0):
    """A full-swing step that rises in 20 ps after delay, neighbours adding
    crosstalk_mv for one UI."""
    time = np.arange(0.0, 8e-9, 1e-12)
    victim = swing_mv * np.clip((time - delay) / 20e-12, 0, 1)
    bump = crosstalk_mv * ((time > delay) & (time < delay + UI))
    return StepResponse(time, victim, [bump, bump.copy()], -150.0)


def link_with(step, delays=None, offsets=None):
    if delays is None:
        delays = np.linspace(100e-12, 700e-12, 64)
    if offsets is None:
        offsets = np.zeros((2, 3))
    return LinkModel(steps=[step] * 8, clock_delay_s=delays, offset_mv=offsets, dac_step_mv=3.7)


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


def test_garbled_inputs_fail():
    step = ideal_step(300e-12, 300.0)
    with pytest.raises(LinkDataError):
        link_with(step, offsets=np.zeros((3, 2)))
    with pytest.raises(LinkDataError):
        link_with(step, delays=np.array([np.nan, 1e-10]))
    with pytest.raises(LinkDataError):
        LinkModel(steps=[step] * 7, clock_delay_s=np.linspace(0, 1e-10, 64),
                  offset_mv=np.zeros((2, 3)), dac_step_mv=3.7)
    link = link_with(step)
    with pytest.raises(LinkDataError):
        link.sample(8, 0)


def test_clock_path_delay(tmp_path):
    time = np.arange(0, 12e-9, 2e-12)
    strobe = np.where(((time - 3e-9) % 1e-9) < 0.5e-9, 1.2, 0.0)
    strobe[time < 3e-9] = 0.0
    clock = np.where(((time - 3e-9 - 0.5e-9 - 0.37e-9) % 1e-9) < 0.5e-9, 1.2, 0.0)
    path = tmp_path / "strobe.txt"
    rows = "\n".join(f"{t:.6e} {c:.3f} {s:.3f}" for t, c, s in zip(time, clock, strobe))
    path.write_text("time v(clk0) v(sp)\n" + rows + "\n")
    assert clock_path_delay(path, 3e-9, 1.2) == pytest.approx(0.37e-9, abs=3e-12)
    path.write_text("time v(clk0) v(sp)\n0 0 0\n1e-12 0 0\n2e-12 0 0\n")
    with pytest.raises(LinkDataError):
        clock_path_delay(path, 3e-9, 1.2)
