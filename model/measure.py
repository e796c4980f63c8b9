import numpy as np


class MeasurementError(ValueError):
    pass


def _finite_array(values, name, ndim=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != ndim or array.size == 0:
        raise MeasurementError(f"{name}: expected a non-empty {ndim}-d array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds NaN or infinite values")
    return array


def _symbol_array(symbols, length=None):
    array = np.asarray(symbols)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError("symbols: expected a non-empty 1-d array")
    if not np.all((array >= 0) & (array <= 3)) or not np.all(array == np.round(array)):
        raise MeasurementError("symbols: PAM4 symbols must be integers 0 to 3")
    if length is not None and array.size != length:
        raise MeasurementError(f"symbols: {array.size} symbols for {length} samples")
    return array.astype(int)


def subeye_heights(samples, symbols):
    """Height of each sub-eye: lowest sample of the upper symbol less the
    highest sample of the lower one (negative when closed)."""
    samples = _finite_array(samples, "samples")
    symbols = _symbol_array(symbols, samples.size)
    heights = np.empty(3)
    for level in range(3):
        upper = samples[symbols == level + 1]
        lower = samples[symbols == level]
        if upper.size == 0 or lower.size == 0:
            raise MeasurementError(f"sub-eye {level}: symbol {level} or {level + 1} never sent")
        heights[level] = upper.min() - lower.max()
    return heights


def interpolate(time, wave, instants):
    time = _finite_array(time, "time")
    wave = _finite_array(wave, "wave")
    instants = _finite_array(instants, "instants")
    if time.size != wave.size:
        raise MeasurementError("time and wave differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("sampling instants fall outside the waveform")
    return np.interp(instants, time, wave)


def subeye_scan(time, wave, instants, symbols, unit_interval, steps=50):
    """Sub-eye heights at the given sampling instants and the widths of the
    open region around them, found by shifting every instant together by a
    fraction of a UI. Returns (heights, widths_ui, scan)."""
    return subeye_scan_runs([(time, wave, instants, symbols)], unit_interval, steps)


def subeye_scan_runs(runs, unit_interval, steps=50):
    """As subeye_scan, over the samples of several runs taken together: each
    run is (time, wave, instants, symbols)."""
    if not runs:
        raise MeasurementError("no runs to scan")
    if unit_interval <= 0 or steps < 4:
        raise MeasurementError("unit interval and step count must be positive")
    checked = []
    for time, wave, instants, symbols in runs:
        instants = _finite_array(instants, "instants")
        checked.append((time, wave, instants, _symbol_array(symbols, instants.size)))
    labels = np.concatenate([symbols for _, _, _, symbols in checked])

    def heights_at(shift):
        samples = np.concatenate([interpolate(time, wave, instants + shift * unit_interval)
                                  for time, wave, instants, _ in checked])
        return subeye_heights(samples, labels)

    heights = heights_at(0.0)
    shifts = np.arange(-steps // 2, steps // 2 + 1) / steps
    scan = np.array([heights_at(shift) for shift in shifts])
    centre = steps // 2
    widths = np.zeros(3)
    for level in range(3):
        column = scan[:, level]
        if column[centre] <= 0:
            continue
        first = centre
        while first > 0 and column[first - 1] > 0:
            first -= 1
        last = centre
        while last < len(shifts) - 1 and column[last + 1] > 0:
            last += 1

        # edges interpolated to the zero crossing, else one step short
        left = shifts[first]
        if first > 0:
            left -= (shifts[first] - shifts[first - 1]) * column[first] / (column[first] - column[first - 1])
        right = shifts[last]
        if last < len(shifts) - 1:
            right += (shifts[last + 1] - shifts[last]) * column[last] / (column[last] - column[last + 1])
        widths[level] = right - left
    return heights, widths, np.column_stack([shifts, scan])


def rising_edges(time, wave, threshold):
    """Times where the wave crosses threshold going up, by linear interpolation."""
    time = _finite_array(time, "time")
    wave = _finite_array(wave, "wave")
    if time.size != wave.size:
        raise MeasurementError("time and wave differ in length")
    below = wave[:-1] < threshold
    above = wave[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decode_thermometer(decisions):
    """Symbols from the lower, mid and upper slicer decisions (rows 0 to 2).
    A bubble (a higher slicer set while a lower one is clear) is decoded by the
    mid slicer and the remaining bit, as a Gray receiver would, and counted."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 2 or decisions.shape[0] != 3 or decisions.shape[1] == 0:
        raise MeasurementError(f"decisions: expected shape (3, n), got {decisions.shape}")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("decisions must be 0 or 1")
    lower, mid, upper = decisions.astype(int)
    symbols = np.where(mid == 1, 2 + upper, lower)
    bubbles = int(np.sum((upper > mid) | (mid > lower)))
    return symbols, bubbles


def align(received, sent):
    """Shift of the periodic sent sequence that best matches the received
    stream: received[k] is compared with sent[(k + shift) % len(sent)].
    Returns (shift, errors) with the fewest symbol errors. A word of PRBS7
    symbols already fixes the shift."""
    received = _symbol_array(received)
    sent = _symbol_array(sent)
    period = sent.size
    if received.size < 16:
        raise MeasurementError(f"{received.size} received symbols are fewer than one word of 16")
    index = np.arange(received.size)
    errors = np.array([np.count_nonzero(received != sent[(index + shift) % period])
                       for shift in range(period)])
    shift = int(np.argmin(errors))
    return shift, int(errors[shift])


def align_samples(samples, sent):
    """Shift of the periodic sent sequence whose symbols best explain the
    sampled voltages (largest correlation), for labelling eye samples."""
    samples = _finite_array(samples, "samples")
    sent = _symbol_array(sent)
    period = sent.size
    index = np.arange(samples.size)
    centred = samples - samples.mean()
    score = [np.dot(centred, sent[(index + shift) % period] - sent.mean()) for shift in range(period)]
    return int(np.argmax(score))


def energy_per_bit(time, supplies, start, stop, bit_rate):
    """Energy per bit in pJ from supply voltages and the currents they deliver,
    averaged over [start, stop]. supplies is a list of (volts, amps) arrays;
    a current is positive when the supply delivers it."""
    time = _finite_array(time, "time")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError("energy window lies outside the waveform")
    if bit_rate <= 0 or not supplies:
        raise MeasurementError("bit rate and supplies are needed")
    inside = (time > start) & (time < stop)
    instants = np.concatenate([[start], time[inside], [stop]])
    energy = 0.0
    for volts, amps in supplies:
        volts = _finite_array(volts, "supply voltage")
        amps = _finite_array(amps, "supply current")
        if volts.size != time.size or amps.size != time.size:
            raise MeasurementError("supply waveforms differ in length from time")
        power = np.interp(instants, time, volts * amps)
        energy += np.trapezoid(power, instants)
    if energy <= 0:
        raise MeasurementError("supplies deliver no energy: check the current's sign")
    bits = (stop - start) * bit_rate
    return energy / bits * 1e12
