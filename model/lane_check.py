import numpy as np

from model import measure
from model.link import UI, read_table
from model.measure import MeasurementError
from model.prbs import gray_symbols, PERIOD
from model.training import OLDER_BANK

BIT_RATE = 2 / UI


def demux_words(table, vdd, sample_before):
    """Slicer decisions per bank and level from the demux outputs, read
    sample_before seconds ahead of each rising CK250 edge. Returns the edge
    times and an array (edges, 2, 3, 4) with Q0 (oldest) first."""
    time = table["time"]
    edges = measure.rising_edges(time, table["v(ck250)"], vdd / 2)
    edges = edges[edges - sample_before > time[0]]
    if edges.size < 2:
        raise MeasurementError("CK250 has fewer than two rising edges")
    words = np.empty((edges.size, 2, 3, 4), dtype=int)
    for bank in range(2):
        for level in range(3):
            for slot in range(4):
                wave = table[f"v(q{bank}{level}_{slot})"]
                words[:, bank, level, slot] = np.interp(edges - sample_before, time, wave) > vdd / 2
    return edges, words


def symbol_stream(words):
    """Symbols in time order as the logic decodes them: within a word Q0 to Q3
    of each bank, the banks interleaved, OLDER_BANK taking the earlier UI of
    each pair."""
    decisions = []
    for word in words:
        for slot in range(4):
            decisions.append(word[OLDER_BANK, :, slot])
            decisions.append(word[1 - OLDER_BANK, :, slot])
    return measure.decode_thermometer(np.array(decisions).T)


def compare(edges, words, start, first=0, count=PERIOD):
    """Symbol errors over the sent symbols first to first + count - 1 (of the
    periodic PRBS7), decoded in the logic's bank order from the words whose
    edge lies after start. The word rotation is the one with the fewest errors
    over the whole decoded stream, as the logic's align step finds it. Returns
    (errors, shift, bubbles)."""
    sent = gray_symbols(PERIOD)
    symbols, bubbles = symbol_stream(words[edges > start])
    if symbols.size < count:
        raise MeasurementError(f"{symbols.size} symbols decoded after the preamble, {count} needed")
    shift, _ = measure.align(symbols, sent)

    index = (np.arange(symbols.size) + shift) % PERIOD
    starts = np.nonzero(index == first)[0]
    if starts.size == 0 or starts[0] + count > symbols.size:
        raise MeasurementError(f"the decoded stream does not hold sent symbols {first} to {first + count - 1}")
    chosen = slice(starts[0], starts[0] + count)
    errors = int(np.count_nonzero(symbols[chosen] != sent[index[chosen]]))
    return errors, shift, bubbles


def sampling_instants(table, vdd, start, stop, aperture):
    time = table["time"]
    instants = np.concatenate([measure.rising_edges(time, table["v(clk0)"], vdd / 2),
                               measure.rising_edges(time, table["v(clk1)"], vdd / 2)])
    instants = np.sort(instants) + aperture
    return instants[(instants > start) & (instants < stop)]


def eye_samples(table, vdd, start, stop, aperture=0.0):
    """Sampling instants of one run inside [start, stop] and the symbols
    they carry, labelled by the sent sequence's best match to the voltages."""
    instants = sampling_instants(table, vdd, start, stop, aperture)
    if instants.size < 16:
        raise MeasurementError(f"only {instants.size} sampling instants in the window")
    spacing = np.diff(instants)
    if np.any(spacing < 0.6 * UI) or np.any(spacing > 1.4 * UI):
        raise MeasurementError("bank clocks do not alternate once a UI")
    wave = table["vdiff"] * 1e3
    samples = measure.interpolate(table["time"], wave, instants)
    shift = measure.align_samples(samples, gray_symbols(PERIOD))
    labels = gray_symbols(PERIOD)[(np.arange(instants.size) + shift) % PERIOD]
    return table["time"], wave, instants, labels


def lane_eye(runs):
    """Sub-eye heights (mV) and widths (UI) at the slicer inputs over the
    sampling instants of every run, as eye_samples gives them."""
    return measure.subeye_scan_runs(runs, UI)


def lane_energy(table, vdd, vddq, start, stop):
    time = table["time"]
    supplies = [(np.full(time.size, vdd), table["idd"]), (np.full(time.size, vddq), table["iddq"])]
    return measure.energy_per_bit(time, supplies, start, stop, BIT_RATE)


def model_error_pct(model_heights, lane_heights):
    """Largest difference between model and transistor sub-eye heights, as a
    share of the transistor height."""
    model_heights = np.asarray(model_heights, dtype=float)
    lane_heights = np.asarray(lane_heights, dtype=float)
    if model_heights.shape != (3,) or lane_heights.shape != (3,):
        raise MeasurementError("three sub-eye heights are needed from each side")
    if np.any(lane_heights <= 0):
        raise MeasurementError("a transistor sub-eye is closed, so agreement is undefined")
    return float(np.max(np.abs(model_heights - lane_heights) / lane_heights) * 100)


def eye_peak_shift(scan):
    """Shift (UI) of the eye scan's row whose worst sub-eye is the largest; of
    equal rows the one nearest the trained instant, then the earlier."""
    scan = np.asarray(scan, dtype=float)
    if scan.ndim != 2 or scan.shape[1] != 4 or scan.shape[0] < 3 or not np.isfinite(scan).all():
        raise MeasurementError("the eye scan must be finite rows of a shift and three heights")
    if np.any(np.diff(scan[:, 0]) <= 0):
        raise MeasurementError("the eye scan's shifts must rise")
    worst = scan[:, 1:].min(axis=1)
    rows = np.flatnonzero(worst == worst.max())
    return float(min(scan[rows, 0], key=lambda shift: (abs(shift), shift)))


def dly_step_ps(delays_ps, code):
    """Mean of the delay line's steps on either side of a code."""
    delays = np.asarray(delays_ps, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.isfinite(delays).all():
        raise MeasurementError("the delay table must be finite delays of at least two codes")
    if not 0 <= code < delays.size:
        raise MeasurementError(f"code {code} lies outside the delay table")
    steps = np.abs(np.diff(delays))[max(code - 1, 0):code + 1]
    if np.any(steps <= 0):
        raise MeasurementError(f"the delay line does not move at code {code}")
    return float(steps.mean())


def read_lane(path):
    table = read_table(path)
    needed = ["time", "vdiff", "v(clk0)", "v(clk1)", "v(ck250)", "idd", "iddq"]
    needed += [f"v(q{bank}{level}_{slot})" for bank in range(2) for level in range(3) for slot in range(4)]
    missing = [name for name in needed if name not in table]
    if missing:
        raise MeasurementError(f"{path}: no column {missing[0]}")
    return table
