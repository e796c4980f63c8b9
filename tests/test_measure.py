import numpy as np
import pytest

from model import measure
from model.measure import MeasurementError
from model.prbs import gray_symbols, thermometer

UI = 500e-12


def pam4_wave(symbols, step_mv, ramp_ui, points=40):
    """Symbol i is flat around i * UI, and linear ramps of ramp_ui join
    neighbours, centred on the boundaries at (i + 0.5) * UI."""
    levels = np.asarray(symbols) * step_mv
    time = np.arange(0, (len(symbols) - 1) * points) * UI / points
    position = time / UI
    index = np.minimum(np.floor(position).astype(int), len(symbols) - 2)
    distance = position - (index + 0.5)
    nearest = np.where(distance < 0, index, index + 1)
    fraction = np.clip(distance / ramp_ui + 0.5, 0, 1)
    ramp = levels[index] + (levels[index + 1] - levels[index]) * fraction
    wave = np.where(np.abs(distance) < ramp_ui / 2, ramp, levels[nearest])
    return time, wave


# heights

def test_heights_known_answer():
    symbols = gray_symbols(127)
    samples = symbols * 100.0
    assert measure.subeye_heights(samples, symbols) == pytest.approx([100, 100, 100])


def test_heights_scale_and_sign():
    symbols = gray_symbols(127)
    samples = symbols * 50.0 + np.where(symbols == 2, 10.0, 0.0)
    heights = measure.subeye_heights(samples, symbols)
    assert heights == pytest.approx([50, 60, 40])
    assert np.all(measure.subeye_heights(-samples, symbols) < 0)


def test_heights_worst_either_order():
    symbols = gray_symbols(127)
    spread = {0: 0.0, 1: 100.0, 2: 170.0, 3: 300.0}
    samples = np.array([spread[s] for s in symbols])
    assert measure.subeye_heights(samples, symbols).argmin() == 1
    reversed_spread = {0: 0.0, 1: 130.0, 2: 200.0, 3: 300.0}
    samples = np.array([reversed_spread[s] for s in symbols])
    heights = measure.subeye_heights(samples, symbols)
    assert heights.argmin() == 1 and heights.min() == pytest.approx(70)
    samples = np.array([{0: 0.0, 1: 40.0, 2: 200.0, 3: 300.0}[s] for s in symbols])
    assert measure.subeye_heights(samples, symbols).argmin() == 0


def test_heights_reject_bad_input():
    symbols = gray_symbols(127)
    with pytest.raises(MeasurementError):
        measure.subeye_heights(symbols[:-1] * 1.0, symbols)
    with pytest.raises(MeasurementError):
        measure.subeye_heights(np.full(127, np.nan), symbols)
    with pytest.raises(MeasurementError):
        measure.subeye_heights(np.zeros(4), [0, 1, 5, 2])
    with pytest.raises(MeasurementError):
        measure.subeye_heights(np.zeros(4), [0, 1, 1, 0])


# widths

@pytest.mark.parametrize("ramp", [0.2, 0.4])
def test_width_of_linear_ramps(ramp):
    symbols = np.tile(gray_symbols(127), 2)
    time, wave = pam4_wave(symbols, 100.0, ramp)
    instants = np.arange(130, 250) * UI
    heights, widths, _ = measure.subeye_scan(time, wave, instants, symbols[130:250], UI, steps=40)
    assert heights == pytest.approx([100, 100, 100], abs=0.5)
    assert widths == pytest.approx([1 - ramp / 2] * 3, abs=0.01)


def test_width_offset_phase_is_narrower():
    symbols = np.tile(gray_symbols(127), 2)
    time, wave = pam4_wave(symbols, 100.0, 0.4)
    instants = np.arange(130, 250) * UI + 0.3 * UI
    heights, widths, _ = measure.subeye_scan(time, wave, instants, symbols[130:250], UI, steps=40)
    assert np.all(heights < 100)
    assert np.all(widths < 0.8)


def test_scan_rejects_instants_outside_wave():
    symbols = gray_symbols(127)
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasurementError):
        measure.subeye_scan(time, np.zeros(100), np.full(127, 20e-9), symbols, UI)


# edges

def test_rising_edges_not_falling():
    time = np.linspace(0, 3.9e-9, 3901)
    wave = np.where((time % 1e-9) < 0.5e-9, 1.2, 0.0)
    edges = measure.rising_edges(time, wave, 0.6)
    assert np.allclose(edges, [1e-9, 2e-9, 3e-9], atol=2e-12)
    falling = measure.rising_edges(time, 1.2 - wave, 0.6)
    assert np.allclose(falling, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], atol=2e-12)


# decoding and alignment

def test_decode_thermometer_round_trip():
    symbols = gray_symbols(127)
    decoded, bubbles = measure.decode_thermometer(thermometer(symbols))
    assert np.array_equal(decoded, symbols)
    assert bubbles == 0


def test_decode_counts_bubble():
    decoded, bubbles = measure.decode_thermometer(np.array([[0], [1], [0]]))
    assert decoded[0] == 2 and bubbles == 1


def test_decode_rejects_garbled():
    with pytest.raises(MeasurementError):
        measure.decode_thermometer(np.array([[0, 1], [1, 2], [0, 0]]))
    with pytest.raises(MeasurementError):
        measure.decode_thermometer(np.zeros((2, 5)))


def test_align_finds_shift_and_counts_errors():
    sent = gray_symbols(127)
    received = np.roll(np.tile(sent, 2), -37)[:150].copy()
    shift, errors = measure.align(received, sent)
    assert shift == 37 and errors == 0
    received[[3, 60, 149]] = (received[[3, 60, 149]] + 1) % 4
    shift, errors = measure.align(received, sent)
    assert shift == 37 and errors == 3


def test_align_short_stream_still_unique():
    sent = gray_symbols(127)
    received = np.roll(sent, -90)[:64]
    assert measure.align(received, sent) == (90, 0)


def test_align_rejects_short_or_garbled():
    sent = gray_symbols(127)
    with pytest.raises(MeasurementError):
        measure.align(sent[:10], sent)
    with pytest.raises(MeasurementError):
        measure.align(np.full(130, 7), sent)


def test_align_samples_by_voltage():
    sent = gray_symbols(127)
    samples = np.roll(np.tile(sent, 2), -11)[:200] * 100.0 + 3.0
    assert measure.align_samples(samples, sent) == 11


# energy

def test_energy_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    volts = np.full_like(time, 1.2)
    amps = np.full_like(time, 1e-3)
    energy = measure.energy_per_bit(time, [(volts, amps)], 1e-9, 9e-9, 4e9)
    assert energy == pytest.approx(0.3, rel=1e-6)
    two = measure.energy_per_bit(time, [(volts, amps), (volts, amps)], 1e-9, 9e-9, 4e9)
    assert two == pytest.approx(0.6, rel=1e-6)


def test_energy_rejects_wrong_sign_and_window():
    time = np.linspace(0, 10e-9, 1001)
    volts = np.full_like(time, 1.2)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit(time, [(volts, -np.full_like(time, 1e-3))], 1e-9, 9e-9, 4e9)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit(time, [(volts, np.full_like(time, 1e-3))], 1e-9, 12e-9, 4e9)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit(time, [(volts, np.full(10, 1e-3))], 1e-9, 9e-9, 4e9)
