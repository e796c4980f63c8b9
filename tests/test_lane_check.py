import numpy as np
import pytest

from model import lane_check
from model.link import UI
from model.measure import MeasurementError
from model.prbs import gray_symbols, thermometer

VDD = 1.2


def synthetic_lane(symbols, bank_first=lane_check.OLDER_BANK, flip=()):
    """Demux outputs as a 250 MHz word clock would present them: each CK250
    period carries eight UIs, the earlier UI of each pair in bank_first."""
    decisions = thermometer(symbols)
    for index in flip:
        decisions[1, index] ^= 1
    words = len(symbols) // 8
    step = 10e-12
    time = np.arange(0, (words + 1) * 8 * UI, step)
    table = {"time": time, "v(ck250)": np.where((time % (8 * UI)) < 4 * UI, VDD, 0.0)}
    for bank in range(2):
        for level in range(3):
            for slot in range(4):
                wave = np.zeros(time.size)
                for word in range(words):
                    index = word * 8 + 2 * slot + (0 if bank == bank_first else 1)
                    # valid through the word before the next rising edge
                    window = (time >= word * 8 * UI + 2 * UI) & (time < (word + 1) * 8 * UI + 2 * UI)
                    wave[window] = decisions[level, index] * VDD
                table[f"v(q{bank}{level}_{slot})"] = wave
    return table


def test_clean_stream_has_no_errors():
    symbols = np.resize(gray_symbols(127), 8 * 40)
    table = synthetic_lane(symbols)
    edges, words = lane_check.demux_words(table, VDD, 0.5e-9)
    errors, shift, bubbles = lane_check.compare(edges, words, 0.0)
    assert errors == 0 and bubbles == 0


def test_banks_in_the_other_order_are_errors():
    """The decoder takes the logic's bank order and has no choice of its own,
    so a receiver that delivers the other order fails, whatever the rotation."""
    symbols = np.resize(gray_symbols(127), 8 * 40)
    table = synthetic_lane(symbols, bank_first=1 - lane_check.OLDER_BANK)
    edges, words = lane_check.demux_words(table, VDD, 0.5e-9)
    errors, _, _ = lane_check.compare(edges, words, 0.0)
    assert errors > 30


def test_flipped_decisions_are_counted():
    symbols = np.resize(gray_symbols(127), 8 * 40)
    table = synthetic_lane(symbols, flip=(100, 101, 150))
    edges, words = lane_check.demux_words(table, VDD, 0.5e-9)
    errors, _, bubbles = lane_check.compare(edges, words, 8 * UI * 10, first=90, count=20)
    assert errors == 2
    assert bubbles >= 1
    errors, _, _ = lane_check.compare(edges, words, 8 * UI * 10)
    assert errors == 1
    errors, _, _ = lane_check.compare(edges, words, 8 * UI * 10, first=0, count=20)
    assert errors == 0


def test_too_few_symbols_fails():
    symbols = np.resize(gray_symbols(127), 8 * 10)
    table = synthetic_lane(symbols)
    edges, words = lane_check.demux_words(table, VDD, 0.5e-9)
    with pytest.raises(MeasurementError):
        lane_check.compare(edges, words, 0.0)
    errors, _, _ = lane_check.compare(edges, words, 0.0, first=3, count=64)
    assert errors == 0
    with pytest.raises(MeasurementError):
        lane_check.compare(edges, words, 0.0, first=70, count=64)


def test_model_error_either_order():
    assert lane_check.model_error_pct([40, 50, 60], [50, 50, 50]) == pytest.approx(20)
    assert lane_check.model_error_pct([50, 50, 50], [40, 50, 60]) == pytest.approx(25)
    assert lane_check.model_error_pct([100, 50, 50], [50, 50, 50]) == pytest.approx(100)
    with pytest.raises(MeasurementError):
        lane_check.model_error_pct([40, 50, 60], [50, -1, 50])
    with pytest.raises(MeasurementError):
        lane_check.model_error_pct([40, 50], [50, 50, 50])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text("time vdiff\n0 0\n1e-12 0\n2e-12 0\n")
    with pytest.raises(MeasurementError):
        lane_check.read_lane(path)


def test_aperture_moves_the_lane_samples_later():
    time = np.arange(0, 40e-9, 2e-12)
    phase = time % 1e-9
    table = {"time": time,
             "v(clk0)": np.where((phase >= 0.3e-9) & (phase < 0.8e-9), VDD, 0.0),
             "v(clk1)": np.where((phase >= 0.8e-9) | (phase < 0.3e-9), VDD, 0.0),
             "vdiff": np.sin(2 * np.pi * time / 7e-9) * 0.1}
    plain = lane_check.sampling_instants(table, VDD, 5e-9, 35e-9, 0.0)
    later = lane_check.sampling_instants(table, VDD, 5e-9, 35e-9, 17.6e-12)
    assert np.diff(plain) == pytest.approx(UI, abs=3e-12)
    assert later == pytest.approx(plain + 17.6e-12, abs=1e-15)
    _, _, instants, _ = lane_check.eye_samples(table, VDD, 5e-9, 35e-9, 17.6e-12)
    assert instants == pytest.approx(later, abs=1e-15)


def eye_scan(peak_ui, heights=(60.0, 70.0, 80.0), slope=400.0):
    shifts = np.arange(-25, 26) / 50
    return np.column_stack([shifts] + [height - slope * np.abs(shifts - peak_ui) for height in heights])


@pytest.mark.parametrize("peak_ui", [-0.1, 0.0, 0.06, 0.2])
def test_eye_peak_is_found_either_side(peak_ui):
    assert lane_check.eye_peak_shift(eye_scan(peak_ui)) == pytest.approx(peak_ui)


@pytest.mark.parametrize("worst_level, worst_peak, other_peak", [(0, 0.1, -0.1), (2, -0.1, 0.1)])
def test_eye_peak_follows_the_worst_level(worst_level, worst_peak, other_peak):
    scan = eye_scan(other_peak, heights=(200.0, 200.0, 200.0), slope=100.0)
    scan[:, 1 + worst_level] = 50.0 - 100.0 * np.abs(scan[:, 0] - worst_peak)
    assert lane_check.eye_peak_shift(scan) == pytest.approx(worst_peak)


def test_flat_eye_peak_takes_the_trained_instant():
    scan = eye_scan(0.0, slope=0.0)
    assert lane_check.eye_peak_shift(scan) == 0.0
    scan[:25, 1:] += 1.0
    assert lane_check.eye_peak_shift(scan) == pytest.approx(-0.02)


@pytest.mark.parametrize("scan", [np.zeros((51, 3)), np.full((51, 4), np.nan), np.zeros((2, 4)),
                                  eye_scan(0.0)[::-1]])
def test_garbled_eye_scan_fails(scan):
    with pytest.raises(MeasurementError):
        lane_check.eye_peak_shift(scan)


def test_dly_step_is_the_local_mean():
    delays = 1000.0 + np.cumsum(np.r_[0.0, np.full(63, 15.0)])
    delays[33:] += 10.0
    assert lane_check.dly_step_ps(delays, 32) == pytest.approx(20.0)
    assert lane_check.dly_step_ps(delays, 0) == pytest.approx(15.0)
    assert lane_check.dly_step_ps(delays, 63) == pytest.approx(15.0)
    assert lane_check.dly_step_ps(delays[::-1], 31) == pytest.approx(20.0)


@pytest.mark.parametrize("delays, code", [(np.full(64, 900.0), 10), (np.arange(64.0), 64), (np.arange(64.0), -1),
                                          ([1.0], 0), ([1.0, np.nan, 3.0], 1)])
def test_garbled_delay_table_fails(delays, code):
    with pytest.raises(MeasurementError):
        lane_check.dly_step_ps(delays, code)
