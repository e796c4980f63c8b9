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
    """Differential slicer-input step responses of one boost code, in mV:
    the victim's full-swing rise (symbol 0 to 3) and fall (3 to 0), and the
    rise of each neighbour, each launched at t = 0."""
    time: np.ndarray
    victim: np.ndarray
    victim_fall: np.ndarray
    neighbours: list
    base_mv: float

    @classmethod
    def from_bench(cls, path, launches, settle=0.2e-9, join=3e-9):
        table = read_table(path)
        time, wave = table["time"], table["vdiff"] * 1e3
        if len(launches) != 4:
            raise LinkDataError(f"{path}: {len(launches)} launch times, not victim, neighbours and fall")
        victim, first, second, fall = launches
        if not (time[0] < victim < first < second < fall < time[-1]):
            raise LinkDataError(f"{path}: launch times {launches} outside the run or out of order")
        base = np.interp(victim - settle, time, wave)
        span = min(first - victim, second - first, fall - second, time[-1] - fall)
        grid = np.arange(0.0, span, 1e-12)

        def response(start):
            before = np.interp(start - settle, time, wave)
            return np.interp(start + grid, time, wave) - before

        rise = response(victim)
        drop = response(fall)
        early = grid < join
        if span <= join or rise[early][-1] <= 0 or drop[early][-1] >= 0:
            raise LinkDataError(f"{path}: the victim's rise reaches {rise[early][-1]:.1f} mV "
                                f"and its fall {drop[early][-1]:.1f} mV {join * 1e9:.1f} ns after launch")

        # the fall keeps its own shape up to join and then follows the rise mirrored, scaled to meet
        # it, so that the levels do not drift; its slower tail of a few mV depends on the level
        # held, not on the edge, and would pile up over a run of falls
        ratio = -rise[early][-1] / drop[early][-1]
        if not (0.8 < ratio < 1.25):
            raise LinkDataError(f"{path}: the victim's fall is {1 / ratio:.2f} times its rise at {join * 1e9:.1f} ns")
        victim_fall = np.where(early, drop * ratio, -rise)
        return cls(grid, rise, victim_fall, [response(first), response(second)], base)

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
    clock path's delay per DLY code, slicer offsets and each slicer's flip over
    the DAC codes (threshold_table_mv[slicer] at threshold_codes, with its flip
    at the DAC's zero difference in threshold_centre_mv)."""
    steps: list
    clock_delay_s: np.ndarray
    offset_mv: np.ndarray
    threshold_codes: np.ndarray
    threshold_table_mv: np.ndarray
    threshold_centre_mv: np.ndarray
    aperture_s: float = 0.0
    trim_sample_mv: np.ndarray = field(default_factory=lambda: np.zeros(2))
    boost_codes: int = 8
    dac_codes: int = 128
    neighbour_seeds: tuple = (0x35, 0x5A)

    def __post_init__(self):
        if not (np.isfinite(self.aperture_s) and abs(self.aperture_s) < UI / 4):
            raise LinkDataError(f"slicer aperture {self.aperture_s * 1e12:.1f} ps is implausible")
        if len(self.steps) != self.boost_codes:
            raise LinkDataError(f"{len(self.steps)} step responses for {self.boost_codes} boost codes")
        self.clock_delay_s = np.asarray(self.clock_delay_s, dtype=float)
        if self.clock_delay_s.ndim != 1 or self.clock_delay_s.size < 2 or not np.all(np.isfinite(self.clock_delay_s)):
            raise LinkDataError("clock delay per DLY code is missing or garbled")
        self.offset_mv = np.asarray(self.offset_mv, dtype=float)
        if self.offset_mv.shape != (2, 3) or not np.all(np.isfinite(self.offset_mv)):
            raise LinkDataError("slicer offsets must be a finite 2 x 3 array")
        self._check_threshold_table()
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

    def _check_threshold_table(self):
        try:
            codes = np.asarray(self.threshold_codes, dtype=float)
            table = np.asarray(self.threshold_table_mv, dtype=float)
            centre = np.asarray(self.threshold_centre_mv, dtype=float)
        except (TypeError, ValueError) as error:
            raise LinkDataError(f"threshold table is garbled ({error})") from None
        if (codes.ndim != 1 or codes.size < 2 or not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes))
                or codes[0] != 0 or codes[-1] != self.dac_codes - 1 or np.any(np.diff(codes) <= 0)):
            raise LinkDataError(f"threshold table codes {codes.tolist()} must rise from 0 to {self.dac_codes - 1}")
        if table.shape != (3, codes.size) or not np.all(np.isfinite(table)):
            raise LinkDataError(f"threshold table of shape {table.shape}, expected three finite rows of {codes.size}")
        if np.any(np.diff(table, axis=1) <= 0):
            raise LinkDataError("threshold table flips do not rise with the code")
        if centre.shape != (3,) or not np.all((table[:, 0] < centre) & (centre < table[:, -1])):
            raise LinkDataError(f"slicer flips at the DAC's zero difference {centre.tolist()} "
                                "are not inside the threshold table")
        self.threshold_codes = codes
        self.threshold_table_mv = table
        self.threshold_centre_mv = centre

    def sampling_offset(self, delay):
        """Sampling instant after the launch of the UI it belongs to."""
        return UI / 2 + self.clock_delay_s[delay] + self.aperture_s

    def _symbol_shift(self, delay=None):
        """Symbols from the launch of the UI that a DLY code samples to the
        symbol whose cursor lies nearest, the middle code by default."""
        cursor = self.steps[len(self.steps) // 2].cursor_time()
        offset = self.sampling_offset(self.delay_codes // 2 if delay is None else delay)
        return int(round((offset - cursor) / UI))

    def symbols_at(self, delay):
        """Symbols that the sampling instants of a DLY code carry, which are
        the next UI's where the code samples an eye one UI later."""
        instants = self.first_instant + np.arange(2 * PERIOD)
        return self.victim_symbols[instants + self._symbol_shift(delay)]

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
        # the victim's falls take its own fall response, the neighbours' the rise mirrored
        sequences = [(self.victim_symbols, step.victim, step.victim_fall)]
        sequences += [(symbols, rise, -rise) for symbols, rise in zip(self.neighbour_symbols, step.neighbours)]
        for symbols, rise, fall in sequences:
            change = np.diff(np.concatenate([[0], symbols])) / 3.0
            for launch in np.nonzero(change)[0]:
                offset = launch * samples_per_ui - int(round(start / resolution))
                if offset >= time.size:
                    break
                response = rise if change[launch] > 0 else fall
                size = abs(change[launch])
                first = max(offset, 0)
                last = min(offset + response.size, time.size)
                if last > first:
                    total[first:last] += size * response[first - offset:last - offset]
                if last < time.size:
                    total[max(last, 0):] += size * response[-1]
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
        """Threshold of the slicer of a level (0 lower, 1 mid, 2 upper) at a
        DAC code, interpolated linearly between the measured codes. One bank
        is measured and stands for both. The slicer's own flip at the DAC's
        zero difference is taken out, because offset_mv carries its offset."""
        if not 0 <= code < self.dac_codes:
            raise LinkDataError(f"DAC code {code} out of range")
        flip = np.interp(code, self.threshold_codes, self.threshold_table_mv[level])
        return float(flip - self.threshold_centre_mv[level])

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
            code = blocks["strobe_code"]
            if not (isinstance(code, int) and 0 <= code < line.size):
                raise LinkDataError(f"{path}: strobe path code {code} is not a DLY code")

            # code 0 referred to the strobe path's code, folded into one clock period
            code_zero = (path_delay - (line[code] - line[0])) % (2 * UI)
            return cls(steps=steps,
                       clock_delay_s=code_zero + line - line[0],
                       offset_mv=np.asarray(blocks["offset_mv"]),
                       threshold_codes=blocks["threshold_codes"],
                       threshold_table_mv=blocks["threshold_table_mv"],
                       threshold_centre_mv=blocks["threshold_centre_mv"],
                       aperture_s=float(blocks["aperture_ps"]) * 1e-12)
        except KeyError as missing:
            raise LinkDataError(f"{path}: no entry {missing}") from None


def clock_path_delay(path, launch, vdd, period=2 * UI, settle_periods=5, spread=2e-12, lag=40e-12):
    """Delay from a strobe launch to the CLK0 edge it makes, folded into one
    clock period. The SP source starts to fall at launch + k * period (STBP
    rising at the DRAM end), and the delay is taken from that start, as the
    data steps are timed from their source edges. Only the clock edges from
    settle_periods after the launch count, and the last three must agree
    within spread."""
    from model.measure import rising_edges
    table = read_table(path)
    for name in ("v(clk0)", "v(sp)"):
        if name not in table:
            raise LinkDataError(f"{path}: no column {name}")
    time = table["time"]

    # SP must fall where its source says, else the launch time is wrong
    expected = launch + period * np.arange(int((time[-1] - launch) // period) + 1)
    expected = expected[expected + lag < time[-1]]
    if expected.size < settle_periods:
        raise LinkDataError(f"{path}: the run ends {expected.size} strobe periods after the launch")
    crossings = rising_edges(time, -table["v(sp)"], -vdd / 2)
    crossings = crossings[(crossings > launch - lag) & (crossings < expected[-1] + lag)]
    if crossings.size != expected.size:
        raise LinkDataError(f"{path}: {crossings.size} SP falls for {expected.size} strobe launches")
    worst = np.max(np.abs(crossings - expected))
    if worst > lag:
        raise LinkDataError(f"{path}: SP crosses half the supply {worst * 1e12:.0f} ps off its source edge")

    clock = rising_edges(time, table["v(clk0)"], vdd / 2)
    settled = clock[clock > launch + settle_periods * period]
    if settled.size < 3:
        raise LinkDataError(f"{path}: {settled.size} clock edges after the delay line settles, 3 needed")
    delays = (settled - launch) % period
    last = delays[-3:]
    last = last[-1] + (last - last[-1] + period / 2) % period - period / 2
    if np.ptp(last) > spread:
        raise LinkDataError(f"{path}: clock delay still moves by {np.ptp(last) * 1e12:.1f} ps at the end")
    return float(np.median(last)) % period
