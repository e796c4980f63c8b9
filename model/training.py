import dataclasses

import numpy as np

from model.prbs import PERIOD, gray_symbols, thermometer
from model.simplex import divide_round, minimize

BOOST_CODES = 8
DELAY_CODES = 64
DAC_CODES = 128
BANKS = 2
LEVELS = 3
UI_COUNT = 2 * PERIOD
PER_WORD = 8
NO_PASS = -128
RESET_BOOST = 4
RESET_DELAY = DELAY_CODES // 2

# word clocks
LATENCY = 4
PROBE = 16 + LATENCY
EVALUATION = 15 * PROBE
TRIM = LATENCY + 7 * (LATENCY + 4)
DENSITY_WORDS = 8
BISECTION = 7 * (DENSITY_WORDS + LATENCY)
SWEEP_CODE = 16 + 2
CENTRE = DELAY_CODES * SWEEP_CODE + LATENCY
ALIGN = 300
BIAS_WAIT = 64
FINISH_CODES = 9
FINISH_SEARCH = 14 * PROBE

# density targets out of 64 decisions
HALF = 32
MID_CROSSINGS = (40, 24)
UPPER_CROSSINGS = (24, 8)
LOWER_CROSSINGS = (56, 40)

INFEASIBLE = 1 << 40


@dataclasses.dataclass(frozen=True)
class Sequence:
    mid_seed: str = "plateau"
    finish_delay: str = "contour"
    margin_search: str = "bisect"
    retry_boost: int = BOOST_CODES - 1

    def __post_init__(self):
        for name, allowed in (("mid_seed", ("plateau", "half")),
                              ("finish_delay", ("contour", "window")),
                              ("margin_search", ("bisect", "gallop"))):
            if getattr(self, name) not in allowed:
                raise ValueError(f"{name} must be one of {allowed}")
        if self.retry_boost is not None and not 0 <= self.retry_boost < BOOST_CODES:
            raise ValueError("retry_boost must be a boost code or None")

    @property
    def mid_words(self):
        return 2 * BISECTION if self.mid_seed == "plateau" else BISECTION

    @property
    def finish_words(self):
        settings = 2 * FINISH_CODES if self.finish_delay == "contour" else FINISH_CODES
        return settings * SWEEP_CODE + LATENCY + FINISH_SEARCH


PLAN = Sequence(mid_seed="half", finish_delay="window", margin_search="gallop", retry_boost=None)


@dataclasses.dataclass
class Status:
    timeout: bool = False
    margin_low: bool = False
    trim_rail: bool = False


@dataclasses.dataclass
class TracePoint:
    word_clock: int
    best_worst_margin: int
    vertex: tuple


@dataclasses.dataclass
class Training:
    boost: int
    delay: int
    dac_codes: np.ndarray
    thresholds: np.ndarray
    zeros: np.ndarray
    density: np.ndarray
    margins: np.ndarray
    worst_margin: int
    word_clocks: int
    steps: dict
    evaluations: int
    status: Status
    trace: list
    rotation: int
    alignment_errors: int

    def trace_rows(self):
        return [{"word_clock": point.word_clock, "best_worst_margin": point.best_worst_margin,
                 "vertex": list(point.vertex)} for point in self.trace]

    def symbols(self):
        """Symbols the 254 UIs carry under the trained word rotation."""
        return gray_symbols(PERIOD)[(np.arange(UI_COUNT) + self.rotation) % PERIOD]


@dataclasses.dataclass
class Record:
    margins: tuple = None
    edges: np.ndarray = None
    excess: int = 0


def check_link(link, counts=(BOOST_CODES, DELAY_CODES, DAC_CODES)):
    found = (int(link.boost_codes), int(link.delay_codes), int(link.dac_codes))
    if counts is None:
        if min(found) < 1:
            raise ValueError(f"link code counts {found} must be positive")
    elif found != tuple(counts):
        raise ValueError(f"link code counts {found} differ from {counts}")
    offset = np.asarray(link.offset_mv, dtype=float)
    if offset.shape != (BANKS, LEVELS) or not np.isfinite(offset).all():
        raise ValueError("offset_mv must be a finite 2 x 3 array")
    trim = np.asarray(link.trim_sample_mv, dtype=float)
    if trim.shape != (BANKS,) or not np.isfinite(trim).all():
        raise ValueError("trim_sample_mv must be a finite array of 2")
    table = np.array([[[link.threshold_mv(bank, level, code) for code in range(found[2])]
                       for level in range(LEVELS)] for bank in range(BANKS)], dtype=float)
    if not np.isfinite(table).all():
        raise ValueError("threshold_mv gives a value that is not finite")
    return offset, trim, table


def check_symbols(link):
    symbols = np.asarray(link.symbols)
    if symbols.shape != (UI_COUNT,) or not np.issubdtype(symbols.dtype, np.integer):
        raise ValueError(f"symbols must be {UI_COUNT} integers")
    if symbols.min() < 0 or symbols.max() > 3:
        raise ValueError("symbols must lie in 0 to 3")
    if (symbols[:PERIOD] != symbols[PERIOD:]).any():
        raise ValueError("symbols must repeat with a period of 127")
    return symbols


def bank_streams(link, boost, delay):
    sample = np.asarray(link.sample(boost, delay), dtype=float)
    if sample.shape != (UI_COUNT,) or not np.isfinite(sample).all():
        raise ValueError(f"sample({boost}, {delay}) must be {UI_COUNT} finite values")
    return sample.reshape(PERIOD, BANKS).T


def expected_decisions(symbols, rotation):
    """Reference decisions (bank, level, decision) with UI i carrying symbol i + rotation."""
    index = np.arange(BANKS)[:, None] + 2 * np.arange(PERIOD)[None, :]
    return np.moveaxis(thermometer(symbols[(index + rotation) % len(symbols)]), 0, 1).astype(bool)


def passing_codes(inputs, expected, table):
    """Codes at which a slicer decides every symbol of its bank right.

    A decision is one when input > threshold, so a code passes when its
    threshold lies in [highest input expected 0, lowest input expected 1).
    """
    ones = np.where(expected, inputs, np.inf).min(axis=-1)
    zeros = np.where(expected, -np.inf, inputs).max(axis=-1)
    return (table >= zeros[..., None]) & (table < ones[..., None])


def exact_margin(passes, code):
    codes = np.arange(len(passes))
    if passes[code]:
        failing = codes[~passes]
        above = failing[failing > code]
        below = failing[failing < code]
        up = (above.min() if len(above) else len(passes)) - code
        down = code - (below.max() if len(below) else -1)
        return int(min(up, down))
    if not passes.any():
        return NO_PASS
    return -int(np.abs(codes[passes] - code).min())


def self_sync_errors(bits):
    """PRBS7 check predicting each bit from the seven before it, x^7 + x^6 + 1."""
    bits = np.asarray(bits, dtype=bool)
    # an all-zero stream obeys the recurrence too
    if not bits.any():
        return len(bits)
    index = np.arange(len(bits))
    predicted = bits[(index - 7) % len(bits)] ^ bits[(index - 6) % len(bits)]
    return int((predicted != bits).sum())


def widest_run(flags):
    best, start = None, None
    for index, value in enumerate(list(flags) + [False]):
        if value and start is None:
            start = index
        if not value and start is not None:
            if best is None or index - start > best[1] - best[0] + 1:
                best = (start, index - 1)
            start = None
    return best


def bisect_failing(passes, code, direction):
    """Distance to the nearest failing code from a passing one.

    A code off the DAC end fails without a probe, so the bracket spans at most
    128 codes and 7 probes always close it.
    """
    passed = 0
    failed = len(passes) - code if direction > 0 else code + 1
    while failed - passed > 1:
        distance = (passed + failed) // 2
        if passes[code + direction * distance]:
            passed = distance
        else:
            failed = distance
    return failed


def gallop_failing(passes, code, direction, probes=7):
    """Steps of 1, 2, 4... then bisection, within 7 probes.

    Beyond a distance of 8 the probes run out before the bracket closes, and
    the nearest code not known to pass is taken.
    """
    passed, failed, used, distance = 0, None, 0, 1
    while used < probes:
        target = code + direction * distance
        if not 0 <= target < len(passes):
            failed = distance
            break
        used += 1
        if not passes[target]:
            failed = distance
            break
        passed, distance = distance, 2 * distance
    while failed is not None and failed - passed > 1 and used < probes:
        distance = (passed + failed) // 2
        target = code + direction * distance
        if 0 <= target < len(passes):
            used += 1
            if passes[target]:
                passed = distance
                continue
        failed = distance
    return passed + 1


def nearest_passing(passes, code, probes=7):
    """Nearest passing probe at steps of 1, 2, 4... either way, or None."""
    nearest = None
    for direction in (1, -1):
        for power in range(probes):
            target = code + direction * (1 << power)
            if 0 <= target < len(passes) and passes[target]:
                if nearest is None or (1 << power) < nearest:
                    nearest = 1 << power
                break
    return nearest


class Trainer:
    def __init__(self, link, weights=(1, 1, 1), rho=1024, sequence=Sequence()):
        self.offset, self.trim_input, self.table = check_link(link)
        self.link = link
        self.sequence = sequence
        self.weights = tuple(int(weight) for weight in weights)
        if len(self.weights) != LEVELS or any(w < 1 or w & (w - 1) for w in self.weights):
            raise ValueError("weights must be three powers of two")
        # margins reach down to NO_PASS, so rho must cover a weighted span of 2 * 128
        if rho <= 2 * sum(self.weights) * -NO_PASS:
            raise ValueError("rho must exceed 2 * sum(weights) * 128")
        self.rho = int(rho)
        self.reference = gray_symbols(PERIOD)
        self.clock = 0
        self.steps = {}
        self.streams = {}
        self.passes = {}
        self.trace = []

    def charge(self, step, words):
        self.clock += words
        self.steps[step] = self.steps.get(step, 0) + words

    def inputs(self, boost, delay):
        if (boost, delay) not in self.streams:
            self.streams[boost, delay] = bank_streams(self.link, boost, delay)
        return self.streams[boost, delay][:, None, :] + self.offset[:, :, None]

    def threshold(self, codes):
        return np.take_along_axis(self.table, np.asarray(codes)[:, :, None], axis=2)

    def dac_codes(self, thresholds):
        return np.clip(self.zeros + np.asarray(thresholds)[None, :], 0, DAC_CODES - 1)

    def failing(self, passes, code, direction):
        if self.sequence.margin_search == "gallop":
            return gallop_failing(passes, code, direction)
        return bisect_failing(passes, code, direction)

    # trim
    def trim(self):
        low = np.zeros((BANKS, LEVELS), dtype=int)
        high = np.full((BANKS, LEVELS), DAC_CODES - 1)
        seen_one = np.zeros((BANKS, LEVELS), dtype=bool)
        seen_zero = np.zeros((BANKS, LEVELS), dtype=bool)
        inputs = (self.trim_input[:, None] + self.offset)[:, :, None]
        for _ in range(7):
            middle = (low + high) // 2
            ones = (inputs > self.threshold(middle))[:, :, 0]
            high = np.where(ones, high, middle)
            low = np.where(ones, middle + 1, low)
            seen_one |= ones
            seen_zero |= ~ones
        self.zeros = low
        self.rail = ((low == DAC_CODES - 1) & ~seen_zero) | ((low == 0) & ~seen_one)
        self.charge("trim", TRIM)

    # density
    def crossing(self, boost, delay, targets, first_probe):
        """Lowest code at which at most the target count of 64 decisions are ones."""
        inputs = self.inputs(boost, delay)
        targets = np.tile(targets, (BANKS, 1))
        low = np.zeros((BANKS, LEVELS), dtype=int)
        high = np.full((BANKS, LEVELS), DAC_CODES - 1)
        for probe in range(first_probe, first_probe + 7):
            start = self.clock + probe * (DENSITY_WORDS + LATENCY) + LATENCY
            window = (PER_WORD * start + np.arange(PER_WORD * DENSITY_WORDS)) % PERIOD
            middle = (low + high) // 2
            ones = (inputs[:, :, window] > self.threshold(middle)).sum(axis=2)
            below = ones <= targets
            high = np.where(below, middle, high)
            low = np.where(below, low, middle + 1)
        return low

    def plateau(self, boost, delay, inner, outer):
        first = self.crossing(boost, delay, inner, 0)
        second = self.crossing(boost, delay, outer, 7)
        return (first + second + 1) // 2 - self.zeros

    def seed_mid(self, boost, delay):
        if self.sequence.mid_seed == "plateau":
            codes = self.plateau(boost, delay, MID_CROSSINGS[0], MID_CROSSINGS[1])
        else:
            codes = self.crossing(boost, delay, HALF, 0) - self.zeros
        self.charge("density", self.sequence.mid_words)
        return codes[:, 1]

    def seed_outer(self, boost, delay):
        inner = np.array([LOWER_CROSSINGS[0], 0, UPPER_CROSSINGS[0]])
        outer = np.array([LOWER_CROSSINGS[1], 0, UPPER_CROSSINGS[1]])
        codes = self.plateau(boost, delay, inner, outer)
        self.charge("density", 2 * BISECTION)
        return codes[:, [0, 2]]

    def density(self, boost, delay):
        mid = self.seed_mid(boost, delay)
        outer = self.seed_outer(boost, delay)
        return np.stack([outer[:, 0], mid, outer[:, 1]], axis=1)

    # centre
    def centre(self, boost, mid):
        codes = np.clip(self.zeros[:, 1] + mid, 0, DAC_CODES - 1)
        thresholds = self.table[np.arange(BANKS), 1, codes]
        errors = np.zeros((DELAY_CODES, BANKS), dtype=int)
        for delay in range(DELAY_CODES):
            decisions = self.inputs(boost, delay)[:, 1, :] > thresholds[:, None]
            errors[delay] = [self_sync_errors(decisions[bank]) for bank in range(BANKS)]
        run = widest_run((errors == 0).all(axis=1))
        if run is None:
            self.delay = int(errors.sum(axis=1).argmin())
        else:
            self.delay = (run[0] + run[1]) // 2
        self.charge("centre", CENTRE)
        return run is not None

    def seed_and_centre(self, boost, delay):
        """Mid seed and DLY sweep, repeated once at the retry boost when no window opens."""
        mid = self.seed_mid(boost, delay)
        if self.centre(boost, mid) or self.sequence.retry_boost in (None, boost):
            return boost, mid
        retry = self.sequence.retry_boost
        mid = self.seed_mid(retry, delay)
        self.centre(retry, mid)
        return retry, mid

    # align
    def align(self, boost, thresholds):
        decisions = self.inputs(boost, self.delay) > self.threshold(self.dac_codes(thresholds))
        errors = [int((decisions != expected_decisions(self.reference, rotation)).sum())
                  for rotation in range(PERIOD)]
        self.rotation = int(np.argmin(errors))
        self.alignment_errors = errors[self.rotation]
        self.expected = expected_decisions(self.reference, self.rotation)
        self.passes = {}
        self.charge("align", ALIGN)

    def passing(self, boost, delay):
        if (boost, delay) not in self.passes:
            self.passes[boost, delay] = passing_codes(self.inputs(boost, delay), self.expected, self.table)
        return self.passes[boost, delay]

    # simplex
    def excess(self, vertex):
        boost, upper, mid, lower = vertex
        codes = self.zeros + np.array([lower, mid, upper])[None, :]
        outside = max(0, -boost) + max(0, boost - (BOOST_CODES - 1))
        return outside + int(np.maximum(0, -codes).sum() + np.maximum(0, codes - (DAC_CODES - 1)).sum())

    def evaluate(self, vertex):
        excess = self.excess(vertex)
        if excess:
            return Record(excess=excess)
        boost, upper, mid, lower = vertex
        codes = self.zeros + np.array([lower, mid, upper])[None, :]
        passes = self.passing(boost, self.delay)
        slicers = np.zeros((BANKS, LEVELS), dtype=int)
        edges = np.stack([codes, codes], axis=2)
        for bank in range(BANKS):
            for level in range(LEVELS):
                code = codes[bank, level]
                if passes[bank, level, code]:
                    up = self.failing(passes[bank, level], code, 1)
                    down = self.failing(passes[bank, level], code, -1)
                    slicers[bank, level] = min(up, down)
                    edges[bank, level] = (code + up - 1, code - down + 1)
                else:
                    nearest = nearest_passing(passes[bank, level], code)
                    slicers[bank, level] = NO_PASS if nearest is None else -nearest
        margins = tuple(int(margin) for margin in slicers.min(axis=0))
        self.charge("simplex", EVALUATION)
        self.best = max(self.best, min(margins))
        self.mask = self.best + 1
        self.trace.append(TracePoint(self.clock, self.best, tuple(vertex)))
        return Record(margins, edges)

    def cost(self, record):
        if record.margins is None:
            return INFEASIBLE + record.excess
        total = -sum(w * m for w, m in zip(self.weights, record.margins))
        return total + self.rho * sum(max(0, self.mask - m) ** 2 for m in record.margins)

    def clamp(self, vertex):
        low = -self.zeros.min(axis=0)
        high = DAC_CODES - 1 - self.zeros.max(axis=0)
        boost = min(max(int(vertex[0]), 0), BOOST_CODES - 1)
        levels = [min(max(int(vertex[3 - level]), low[level]), high[level]) for level in (2, 1, 0)]
        return (boost, *(int(value) for value in levels))

    def simplex(self, start, steps, timeout):
        start = self.clamp(start)
        signed = []
        for axis, step in enumerate(steps):
            vertex = list(start)
            vertex[axis] += step
            signed.append(-step if self.excess(vertex) else step)
        self.best, self.mask = NO_PASS, NO_PASS + 1
        return minimize(self.evaluate, self.cost, start, signed, timeout)

    # finish
    def finish(self, boost, thresholds, record):
        codes = self.dac_codes(thresholds)
        nearby = range(max(0, self.delay - 4), min(DELAY_CODES - 1, self.delay + 4) + 1)
        slicers = np.arange(BANKS)[:, None], np.arange(LEVELS)[None, :]
        if self.sequence.finish_delay == "contour":
            # each slicer probes at its last passing codes, so a clean DLY code has no eye lower there
            settings = [record.edges[:, :, 0], record.edges[:, :, 1]]
        else:
            settings = [codes]
        clean = [all(self.passing(boost, delay)[slicers + (setting,)].all() for setting in settings)
                 for delay in nearby]
        run = widest_run(clean)
        if run is not None:
            self.delay = nearby[0] + (run[0] + run[1]) // 2

        passes = self.passing(boost, self.delay)
        for bank in range(BANKS):
            for level in range(LEVELS):
                code = codes[bank, level]
                if passes[bank, level, code]:
                    up = self.failing(passes[bank, level], code, 1)
                    down = self.failing(passes[bank, level], code, -1)
                    codes[bank, level] = (2 * code + up - down) // 2
        self.charge("finish", self.sequence.finish_words)
        return codes

    def result(self, outcome, codes, density):
        boost = outcome.vertex[0]
        passes = self.passing(boost, self.delay)
        slicers = np.array([[exact_margin(passes[bank, level], codes[bank, level])
                             for level in range(LEVELS)] for bank in range(BANKS)])
        margins = slicers.min(axis=0)
        status = Status(timeout=outcome.timed_out,
                        margin_low=min(outcome.record.margins) <= 0,
                        trim_rail=bool(self.rail.any()))
        return Training(boost=boost, delay=self.delay, dac_codes=codes, thresholds=thresholds_of(outcome.vertex),
                        zeros=self.zeros.copy(), density=density, margins=margins,
                        worst_margin=int(margins.min()), word_clocks=self.clock, steps=dict(self.steps),
                        evaluations=outcome.evaluations, status=status, trace=self.trace,
                        rotation=self.rotation, alignment_errors=self.alignment_errors)


def level_codes(relative):
    return np.array([divide_round(int(relative[:, level].sum()), BANKS) for level in range(LEVELS)])


def vertex_of(boost, thresholds):
    return (int(boost), int(thresholds[2]), int(thresholds[1]), int(thresholds[0]))


def thresholds_of(vertex):
    return np.array([vertex[3], vertex[2], vertex[1]])


def train(link, boost=RESET_BOOST, timeout=640, weights=(1, 1, 1), rho=1024, steps=(2, 4, 4, 4),
          sequence=Sequence()):
    """Training from reset: trim, mid seed, centre, outer seeds, align, simplex, finish, density."""
    trainer = Trainer(link, weights, rho, sequence)
    trainer.trim()

    boost, mid = trainer.seed_and_centre(boost, RESET_DELAY)
    outer = trainer.seed_outer(boost, trainer.delay)
    seeds = np.stack([outer[:, 0], mid, outer[:, 1]], axis=1)
    start = trainer.clamp(vertex_of(boost, level_codes(seeds)))
    trainer.align(boost, thresholds_of(start))

    outcome = trainer.simplex(start, steps, timeout)
    codes = trainer.finish(outcome.vertex[0], thresholds_of(outcome.vertex), outcome.record)

    density = trainer.density(outcome.vertex[0], trainer.delay)
    return trainer.result(outcome, codes, density)


def retrain(link, state, timeout=120, weights=(1, 1, 1), rho=1024, steps=(1, 2, 2, 2), sequence=Sequence()):
    """Seeded retrain at idle exit from the codes and density codes of an earlier training."""
    trainer = Trainer(link, weights, rho, sequence)
    trainer.charge("wait", BIAS_WAIT)
    trainer.trim()

    boost, mid = trainer.seed_and_centre(state.boost, state.delay)
    outer = trainer.seed_outer(boost, trainer.delay)
    density = np.stack([outer[:, 0], mid, outer[:, 1]], axis=1)

    # shift each stored threshold by its density change
    stored = state.dac_codes - state.zeros
    start = trainer.clamp(vertex_of(boost, level_codes(stored + density - state.density)))
    trainer.align(boost, thresholds_of(start))

    outcome = trainer.simplex(start, steps, timeout)
    codes = trainer.finish(outcome.vertex[0], thresholds_of(outcome.vertex), outcome.record)
    return trainer.result(outcome, codes, density)


def exhaustive(link):
    """Best worst margin over boost, delay and word rotation, each slicer at its own best code.

    The logic finds the banks and the word boundary itself, so every rotation
    of the symbols sent counts, and so does an eye one UI away.
    """
    offset, _, table = check_link(link, counts=None)
    symbols = check_symbols(link)
    expected = np.stack([expected_decisions(symbols, rotation) for rotation in range(PERIOD)])
    ascending = bool((np.diff(table, axis=2) >= 0).all())
    best = None
    for boost in range(link.boost_codes):
        for delay in range(link.delay_codes):
            inputs = bank_streams(link, boost, delay)[:, None, :] + offset[:, :, None]
            ones = np.where(expected, inputs, np.inf).min(axis=3)
            zeros = np.where(expected, -np.inf, inputs).max(axis=3)
            margins = np.empty(ones.shape, dtype=int)
            for bank in range(BANKS):
                for level in range(LEVELS):
                    thresholds = table[bank, level]
                    if ascending:
                        first = np.searchsorted(thresholds, zeros[:, bank, level], side="left")
                        last = np.searchsorted(thresholds, ones[:, bank, level], side="left") - 1
                        margins[:, bank, level] = np.where(last >= first, (last - first + 2) // 2, NO_PASS)
                        continue
                    for rotation in range(PERIOD):
                        passes = ((thresholds >= zeros[rotation, bank, level])
                                  & (thresholds < ones[rotation, bank, level]))
                        margins[rotation, bank, level] = max(exact_margin(passes, code)
                                                             for code in range(len(thresholds)))
            worst = int(margins.min(axis=1).min(axis=1).max())
            best = worst if best is None else max(best, worst)
    return best


def budget(timeout, retrain=False, sequence=Sequence()):
    """Word clocks with every step at its count, the centring retry and the time-out included."""
    centring = sequence.mid_words + CENTRE
    if sequence.retry_boost is not None:
        centring *= 2
    words = TRIM + centring + 2 * BISECTION + ALIGN + timeout * EVALUATION + sequence.finish_words
    if retrain:
        return BIAS_WAIT + words
    return words + sequence.mid_words + 2 * BISECTION


def shortfall_pct(exhaustive_margin, trained_margin):
    if exhaustive_margin <= 0:
        raise ValueError("exhaustive margin is not above zero, so the shortfall is undefined")
    return 100.0 * (exhaustive_margin - trained_margin) / exhaustive_margin
