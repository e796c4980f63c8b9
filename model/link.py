import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.prbs import gray_symbols, PERIOD

UI = 500e-12
MEMORY_UI = 48


class LinkDataError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise LinkDataError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise LinkDataError(f"{path}: too short")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise LinkDataError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise LinkDataError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise LinkDataError(f"{path}: NaN or infinite values")
    table = {name: data[:, column] for column, name in enumerate(names)}
    time = table[names[0]]
    keep = np.concatenate([[True], np.diff(time) > 0])
    return {name: values[keep] for name, values in table.items()}


@dataclass
class StepResponse:
    """Differential slicer-input step responses of one boost code, in mV,
    for a full-swing rise (symbol 0 to 3) launched at t = 0 by the victim and
    by each neighbour."""
    time: np.ndarray
    victim: np.ndarray
    neighbours: list
    base_mv: float

    @classmethod
    def from_bench(cls, path, launches, settle=0.2e-9):
        table = read_table(path)
        time, wave = table["time"], table["vdiff"] * 1e3
        victim, first, second = launches
        if not (time[0] < victim < first < second < time[-1]):
            raise LinkDataError(f"{path}: launch times {launches} outside the run")
        base = np.interp(victim - settle, time, wave)
        span = min(first - victim, second - first, time[-1] - second)
        grid = np.arange(0.0, span, 1e-12)

        def response(start):
            before = np.interp(start - settle, time, wave)
            return np.interp(start + grid, time, wave) - before

        return cls(grid, response(victim), [response(first), response(second)], base)

    def at(self, wave, delay):
        """The response delay seconds after launch, holding its last value."""
        return np.interp(delay, self.time, wave, left=0.0, right=wave[-1])

    def cursor_time(self):
        """Middle of the main cursor: the span around the pulse's peak where it
        stays above 90 % of the peak."""
        pulse = self.victim - self.at(self.victim, self.time - UI)
        peak = int(np.argmax(pulse))
        high = pulse >= 0.9 * pulse[peak]
        first = peak
        while first > 0 and high[first - 1]:
            first -= 1
        last = peak
        while last < pulse.size - 1 and high[last + 1]:
            last += 1
        return float(self.time[(first + last) // 2])


@dataclass
class LinkModel:
    """One DQ bit at one corner: data path step responses per boost code, the
    clock path's delay per DLY code, slicer offsets and the DAC transfer."""
    steps: list
    clock_delay_s: np.ndarray
    offset_mv: np.ndarray
    dac_step_mv: float
    threshold_gain: float = 1.0
    aperture_s: float = 0.0
    trim_sample_mv: np.ndarray = field(default_factory=lambda: np.zeros(2))
    boost_codes: int = 8
    dac_codes: int = 128
    neighbour_seeds: tuple = (0x35, 0x5A)

    def __post_init__(self):
        if len(self.steps) != self.boost_codes:
            raise LinkDataError(f"{len(self.steps)} step responses for {self.boost_codes} boost codes")
        self.clock_delay_s = np.asarray(self.clock_delay_s, dtype=float)
        if self.clock_delay_s.ndim != 1 or self.clock_delay_s.size < 2 or not np.all(np.isfinite(self.clock_delay_s)):
            raise LinkDataError("clock delay per DLY code is missing or garbled")
        self.offset_mv = np.asarray(self.offset_mv, dtype=float)
        if self.offset_mv.shape != (2, 3) or not np.all(np.isfinite(self.offset_mv)):
            raise LinkDataError("slicer offsets must be a finite 2 x 3 array")
        if not (0 < self.dac_step_mv < 10):
            raise LinkDataError(f"DAC step {self.dac_step_mv} mV is implausible")
        self.delay_codes = self.clock_delay_s.size
        self.trim_sample_mv = np.asarray(self.trim_sample_mv, dtype=float)
        self._cache = {}

        # sent sequences, long enough that the sampled periods carry full ISI
        periods = 2 + int(np.ceil(MEMORY_UI / PERIOD))
        self.victim_symbols = np.tile(gray_symbols(PERIOD), periods + 4)
        self.neighbour_symbols = [np.tile(gray_symbols(PERIOD, seed), periods + 4)[:self.victim_symbols.size]
                                  for seed in self.neighbour_seeds]
        self.first_instant = periods * PERIOD
        self.shift = self._symbol_shift()
        instants = self.first_instant + np.arange(2 * PERIOD)
        self.symbols = self.victim_symbols[instants + self.shift]

    def sampling_offset(self, delay):
        """Sampling instant after the launch of the UI it belongs to."""
        return UI / 2 + self.clock_delay_s[delay] + self.aperture_s

    def _symbol_shift(self):
        cursor = self.steps[len(self.steps) // 2].cursor_time()
        middle = self.sampling_offset(self.delay_codes // 2)
        return int(round((middle - cursor) / UI))

    def waveform(self, boost, instants_s):
        """Slicer-input voltage in mV at absolute times (launch of symbol 0 at t = 0)."""
        time, wave = self._fine_waveform(boost)
        instants_s = np.asarray(instants_s, dtype=float)
        if instants_s.min() < time[0] or instants_s.max() > time[-1]:
            raise LinkDataError("sampling instant outside the modelled window")
        return np.interp(instants_s, time, wave)

    def _fine_waveform(self, boost):
        """Superposition of the step responses on a 1 ps grid over the two
        sampled periods."""
        if ("fine", boost) in self._cache:
            return self._cache[("fine", boost)]
        step = self.steps[boost]
        resolution = 1e-12
        start = self.first_instant * UI
        stop = (self.first_instant + 2 * PERIOD + 2) * UI + self.clock_delay_s.max() + self.aperture_s
        time = np.arange(start, stop, resolution)
        total = np.full(time.size, step.base_mv)
        samples_per_ui = int(round(UI / resolution))
        sequences = [(self.victim_symbols, step.victim)]
        sequences += list(zip(self.neighbour_symbols, step.neighbours))
        for symbols, response in sequences:
            settled = response[-1]
            change = np.diff(np.concatenate([[0], symbols])) / 3.0
            for launch in np.nonzero(change)[0]:
                offset = launch * samples_per_ui - int(round(start / resolution))
                if offset >= time.size:
                    break
                first = max(offset, 0)
                last = min(offset + response.size, time.size)
                if last > first:
                    total[first:last] += change[launch] * response[first - offset:last - offset]
                if last < time.size:
                    total[max(last, 0):] += change[launch] * settled
        self._cache[("fine", boost)] = (time, total)
        return time, total

    def sample(self, boost, delay):
        if not (0 <= boost < self.boost_codes and 0 <= delay < self.delay_codes):
            raise LinkDataError(f"boost {boost} or delay {delay} out of range")
        key = (boost, delay)
        if key not in self._cache:
            instants = self.first_instant + np.arange(2 * PERIOD)
            times = instants * UI + self.sampling_offset(delay)
            self._cache[key] = self.waveform(boost, times)
        return self._cache[key]

    def threshold_mv(self, bank, level, code):
        return (code - 64) * self.dac_step_mv * self.threshold_gain

    @classmethod
    def from_folder(cls, folder):
        """Reads the block results that the lane bench leaves in folder/blocks.json."""
        folder = Path(folder)
        path = folder / "blocks.json"
        if not path.is_file():
            raise LinkDataError(f"{path}: missing")
        blocks = json.loads(path.read_text())
        try:
            steps = [StepResponse.from_bench(folder / name, blocks["launches"]) for name in blocks["step_files"]]
            path_delay = clock_path_delay(folder / blocks["strobe_file"], blocks["strobe_launch"], blocks["vdd"])
            line = np.asarray(blocks["line_delays_ps"], dtype=float) * 1e-12
            dac_step = (blocks["dac_span_low_mv"] + blocks["dac_span_high_mv"]) / 127
            return cls(steps=steps,
                       clock_delay_s=path_delay + line - line[0],
                       offset_mv=np.asarray(blocks["offset_mv"]),
                       dac_step_mv=dac_step,
                       threshold_gain=float(blocks["threshold_gain"]),
                       aperture_s=float(blocks.get("aperture_ps", 0.0)) * 1e-12)
        except KeyError as missing:
            raise LinkDataError(f"{path}: no entry {missing}") from None


def clock_path_delay(path, launch, vdd, period=2 * UI):
    """Delay from a strobe launch (STBP rising at the DRAM end, SP falling)
    to the CLK0 edge it makes, at DLY code 0, as the median over the cycles
    from five periods after the launch, folded into one clock period."""
    from model.measure import rising_edges
    table = read_table(path)
    time = table["time"]
    clock = rising_edges(time, table["v(clk0)"], vdd / 2)
    strobe = rising_edges(time, -table["v(sp)"], -vdd / 2)
    # the delay line's start-up takes up to about 3 ns at ss, so the first edges are left out
    settled = clock[clock > launch + 5 * period]
    if settled.size < 3 or strobe.size < 3:
        raise LinkDataError(f"{path}: too few clock or strobe edges")
    delays = []
    for edge in settled:
        earlier = strobe[strobe < edge]
        if earlier.size:
            delays.append(edge - earlier[-1])
    delay = float(np.median(delays))
    if np.ptp(delays) > 0.1 * period:
        raise LinkDataError(f"{path}: clock delay varies by {np.ptp(delays) * 1e12:.0f} ps between cycles")
    return delay % period
