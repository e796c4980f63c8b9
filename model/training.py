import dataclasses

import numpy as np

from model.prbs import PERIOD, gray_symbols, thermometer
from model.simplex import divide_round, minimize

BOOST_CODES = 8
DELAY_CODES = 64
DAC_CODES = 128
BANKS = 2
LEVELS = 3
BITS = 8
UI_COUNT = 2 * PERIOD
PER_WORD = 8
NO_PASS = -128
# hydas_rx_demux retimes both banks on CLK1, the CLK1 bank's decision a whole
# period after it is taken and the CLK0 bank's half a period after, so bank 1
# (the CLK1 bank) carries the older UI of each pair. Symbol u of a word is
# decision u // 2 of bank 1 - u % 2.
OLDER_BANK = 1
RESET_BOOST = 4
RESET_DELAY = DELAY_CODES // 2
RETRY_BOOST = BOOST_CODES - 1

# word clocks
PIPE = 2
WAIT = 24
PROBE_WORDS = 16
TRIM_WORDS = 4
DENSITY_WORDS = 8
GUARD = 1
BOOKKEEPING = 8
PROBES = 15
ALIGN_SEARCH = PERIOD
BIAS_WAIT = 64
FINISH_DELAYS = 9
EYES = 2
FINISH_OFFSETS = (0, -1, 1)
RETRAIN_FINISH_OFFSETS = (0,)
TIMEOUT = 266
RETRAIN_TIMEOUT = 39
START_STEPS = (2, 4, 4, 4)
REGISTER_DEFAULTS = {"wait": WAIT, "timeout_reset": TIMEOUT, "timeout_retrain": RETRAIN_TIMEOUT,
                     "weights_log2": (0, 0, 0)}
RETRAIN_STEPS = (1, 2, 2, 2)

# density targets out of 64 decisions
MID_CROSSINGS = (40, 24)
UPPER_CROSSINGS = (24, 8)
LOWER_CROSSINGS = (56, 40)
INNER = (LOWER_CROSSINGS[0], MID_CROSSINGS[0], UPPER_CROSSINGS[0])
OUTER = (LOWER_CROSSINGS[1], MID_CROSSINGS[1], UPPER_CROSSINGS[1])

RHO = 4096
INFEASIBLE = 1 << 40


@dataclasses.dataclass(frozen=True)
class Timing:
    """Word clocks of each step for a probe wait of `wait` words.

    A code presented in word t slices the decisions issued in word t, which
    reach the checkers in word t + PIPE. A probe presents its codes, waits,
    and counts the words that arrive in its last `words` clocks, so the DAC
    must settle within wait - PIPE words.
    """
    wait: int = WAIT

    def __post_init__(self):
        if not PIPE + 1 <= self.wait <= 63:
            raise ValueError(f"probe wait {self.wait} must lie in {PIPE + 1} to 63 words")

    def probe(self, words):
        return self.wait + words

    def first_issued(self, start):
        return start + self.wait - PIPE

    @property
    def trim(self):
        return 7 * self.probe(TRIM_WORDS)

    @property
    def crossing(self):
        return 7 * self.probe(DENSITY_WORDS)

    @property
    def centre(self):
        return self.wait + DELAY_CODES * (GUARD + PROBE_WORDS)

    @property
    def align(self):
        return self.wait + 1 + ALIGN_SEARCH

    @property
    def evaluation(self):
        return BOOKKEEPING + PROBES * self.probe(PROBE_WORDS)

    def finish(self, offsets, eyes=EYES):
        """The DLY rows around the centre of each judged eye, and the last evaluation."""
        return (eyes * len(offsets) * FINISH_DELAYS + 1) * self.evaluation

    def budget(self, timeout, retrain=False):
        """Word clocks with every step at its count, the centring retry and the time-out included."""
        centring = 2 * (2 * self.crossing + self.centre)
        words = (self.trim + centring + 2 * self.crossing + self.align + timeout * self.evaluation
                 + 2 * self.crossing)
        if retrain:
            return BIAS_WAIT + words + self.finish(RETRAIN_FINISH_OFFSETS)
        return words + self.finish(FINISH_OFFSETS)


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
class Record:
    """Level margins of an evaluation, and per slicer its margin at the set
    code and the span of passing codes that its bisections found (None where
    the set code failed)."""
    margins: tuple = None
    excess: int = 0
    slicers: tuple = None
    spans: tuple = None

    @property
    def worst(self):
        return NO_PASS if self.margins is None else min(self.margins)


@dataclasses.dataclass
class BitResult:
    boost: int
    delay: int
    dac_codes: np.ndarray
    thresholds: np.ndarray
    zeros: np.ndarray
    density: np.ndarray
    margins: np.ndarray
    worst_margin: int
    evaluations: int
    status: Status
    trace: list
    rotation: int

    def trace_rows(self):
        return [{"word_clock": point.word_clock, "best_worst_margin": point.best_worst_margin,
                 "vertex": list(point.vertex)} for point in self.trace]

    def symbols(self):
        """Symbols the 254 UIs carry under the trained word rotation."""
        return gray_symbols(PERIOD)[(np.arange(UI_COUNT) + self.rotation) % PERIOD]


@dataclasses.dataclass
class ByteResult:
    bits: list
    delay: int
    word_clocks: int
    steps: dict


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


def ui_of(bank, position):
    """UI of a bank's decision at a stream position, in the logic's order."""
    return 2 * position + (bank != OLDER_BANK)


BANK_UIS = ui_of(np.arange(BANKS)[:, None], np.arange(PERIOD)[None, :])


def bank_streams(link, boost, delay):
    sample = np.asarray(link.sample(boost, delay), dtype=float)
    if sample.shape != (UI_COUNT,) or not np.isfinite(sample).all():
        raise ValueError(f"sample({boost}, {delay}) must be {UI_COUNT} finite values")
    return sample[BANK_UIS]


def expected_decisions(symbols, rotation):
    """Reference decisions (bank, level, position) with UI i carrying symbol i + rotation."""
    return np.moveaxis(thermometer(symbols[(BANK_UIS + rotation) % len(symbols)]), 0, 1).astype(bool)


def window(first_word, words):
    """Stream positions of each bank's decisions in issued words first_word onwards."""
    return (PER_WORD * first_word + np.arange(PER_WORD * words)) % PERIOD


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


def self_sync_errors(bits, positions):
    """PRBS7 check of one bank's stream over the given positions, predicting
    each decision from the seventh and sixth before it (x^7 + x^6 + 1).

    A window without a one counts as wholly wrong, because an all-zero stream
    obeys the recurrence too.
    """
    bits = np.asarray(bits, dtype=bool)
    positions = np.asarray(positions)
    if not bits[positions].any():
        return len(positions)
    predicted = bits[(positions - 7) % len(bits)] ^ bits[(positions - 6) % len(bits)]
    return int((predicted != bits[positions]).sum())


def eye_runs(flags):
    """Every clean run (first, last) in sweep order."""
    runs, start = [], None
    for index, value in enumerate(list(flags) + [False]):
        if value and start is None:
            start = index
        if not value and start is not None:
            runs.append((start, index - 1))
            start = None
    return runs


def widest_run(flags):
    """The longest clean run, the first of equal ones, or None."""
    return max(eye_runs(flags), key=lambda run: run[1] - run[0], default=None)


def eye_centres(flags):
    """Centre and symbol shift of the widest clean run and of the widest of the
    others, the first of equal runs in sweep order.

    The other run's eye is the next symbol's, one UI later, or the one before,
    because the sweep passes each symbol's eye in turn, so its shift is the
    sign of its place against the widest. A stray or split run between them
    does not change that. A run cut off by either end of the line is centred
    as far from its inner edge as half the widest run, because its eye goes on
    past the end."""
    runs = eye_runs(flags)
    ranked = sorted(range(len(runs)), key=lambda number: (runs[number][0] - runs[number][1], number))[:EYES]
    eyes = []
    for number in ranked:
        first, last = runs[number]
        centre = (first + last) // 2
        if eyes:
            half = (runs[ranked[0]][1] - runs[ranked[0]][0] + 1) // 2
            if first == 0 and last < DELAY_CODES - 1:
                centre = max(last - half, 0)
            elif last == DELAY_CODES - 1 and first > 0:
                centre = min(first + half, DELAY_CODES - 1)
        eyes.append((centre, (number > ranked[0]) - (number < ranked[0])))
    return eyes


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


def nearest_passing(passes, code, probes=7):
    """Nearest passing probe at steps of 1, 2, 4... up first, then down, or None."""
    nearest = None
    for direction in (1, -1):
        for power in range(probes):
            target = code + direction * (1 << power)
            if 0 <= target < len(passes) and passes[target]:
                if nearest is None or (1 << power) < nearest:
                    nearest = 1 << power
                break
    return nearest


def span_margin(low, high, code):
    """Margin of a code against the passing span [low, high], negative outside it."""
    if code < low:
        return code - low
    if code > high:
        return high - code
    return min(high - code + 1, code - low + 1)


def level_codes(relative):
    return np.array([divide_round(int(relative[:, level].sum()), BANKS) for level in range(LEVELS)])


def vertex_of(boost, thresholds):
    return (int(boost), int(thresholds[2]), int(thresholds[1]), int(thresholds[0]))


def thresholds_of(vertex):
    return np.array([vertex[3], vertex[2], vertex[1]])


class Bit:
    """One DQ bit's tables and its own codes."""

    def __init__(self, link):
        self.offset, self.trim_input, self.table = check_link(link)
        self.link = link
        self.reference = gray_symbols(PERIOD)
        self.streams = {}
        self.passes = {}
        self.rotation = 0
        self.shift = 0
        self.expected = expected_decisions(self.reference, 0)

    def shift_to(self, shift):
        """Expected stream moved by whole symbols from the aligned rotation, for an eye
        that many UIs later (earlier where negative)."""
        if shift != self.shift:
            self.shift = shift
            self.expected = expected_decisions(self.reference, self.rotation + shift)
            self.passes = {}

    def inputs(self, boost, delay):
        if (boost, delay) not in self.streams:
            self.streams[boost, delay] = bank_streams(self.link, boost, delay)
        return self.streams[boost, delay][:, None, :] + self.offset[:, :, None]

    def threshold(self, codes):
        return np.take_along_axis(self.table, np.asarray(codes)[:, :, None], axis=2)

    def dac_codes(self, thresholds):
        return np.clip(self.zeros + np.asarray(thresholds)[None, :], 0, DAC_CODES - 1)

    def passing(self, boost, delay):
        if (boost, delay) not in self.passes:
            self.passes[boost, delay] = passing_codes(self.inputs(boost, delay), self.expected, self.table)
        return self.passes[boost, delay]

    def excess(self, vertex):
        boost, upper, mid, lower = vertex
        codes = self.zeros + np.array([lower, mid, upper])[None, :]
        outside = max(0, -boost) + max(0, boost - (BOOST_CODES - 1))
        return outside + int(np.maximum(0, -codes).sum() + np.maximum(0, codes - (DAC_CODES - 1)).sum())

    def clamp(self, vertex):
        low = -self.zeros.min(axis=0)
        high = DAC_CODES - 1 - self.zeros.max(axis=0)
        boost = min(max(int(vertex[0]), 0), BOOST_CODES - 1)
        levels = [min(max(int(vertex[3 - level]), low[level]), high[level]) for level in (2, 1, 0)]
        return (boost, *(int(value) for value in levels))

    def evaluate(self, vertex, delay):
        """Margins of a vertex, and the vertex with each level moved to the
        middle of the span that both banks pass, from the edges its bisections found."""
        excess = self.excess(vertex)
        if excess:
            return tuple(vertex), Record(excess=excess)
        boost = vertex[0]
        thresholds = thresholds_of(vertex)
        passes = self.passing(boost, delay)
        moved = [int(value) for value in thresholds]
        margins = []
        slicers = [[0] * LEVELS for _ in range(BANKS)]
        spans = [[None] * LEVELS for _ in range(BANKS)]
        for level in range(LEVELS):
            for bank in range(BANKS):
                code = int(self.zeros[bank, level] + thresholds[level])
                flags = passes[bank, level]
                if flags[code]:
                    up = bisect_failing(flags, code, 1)
                    down = bisect_failing(flags, code, -1)
                    spans[bank][level] = (code - down + 1, code + up - 1)
                    slicers[bank][level] = int(min(up, down))
                else:
                    nearest = nearest_passing(flags, code)
                    slicers[bank][level] = NO_PASS if nearest is None else -nearest
            found = [spans[bank][level] for bank in range(BANKS)]
            if all(span is not None for span in found):
                low = max(span[0] - self.zeros[bank, level] for bank, span in enumerate(found))
                high = min(span[1] - self.zeros[bank, level] for bank, span in enumerate(found))
                moved[level] = (low + high) // 2
                margins.append(min(span_margin(span[0], span[1], self.zeros[bank, level] + moved[level])
                                   for bank, span in enumerate(found)))
            else:
                margins.append(min(slicers[bank][level] for bank in range(BANKS)))
        record = Record(tuple(int(margin) for margin in margins), slicers=tuple(map(tuple, slicers)),
                        spans=tuple(map(tuple, spans)))
        return vertex_of(boost, moved), record

    def settle(self, vertex, record):
        """Each slicer at the middle of its own passing span, as the last step of the finish."""
        codes = self.dac_codes(thresholds_of(vertex))
        margins = np.full((BANKS, LEVELS), NO_PASS)
        for bank in range(BANKS):
            for level in range(LEVELS):
                span = record.spans[bank][level] if record.spans is not None else None
                if span is None:
                    margins[bank, level] = NO_PASS if record.slicers is None else record.slicers[bank][level]
                    continue
                codes[bank, level] = (span[0] + span[1]) // 2
                margins[bank, level] = span_margin(span[0], span[1], codes[bank, level])
        return codes, margins.min(axis=0)


class Trainer:
    """The byte's training sequence with the logic's integer arithmetic and word-clock accounting."""

    def __init__(self, links, weights=(1, 1, 1), rho=RHO, wait=WAIT):
        if len(links) < 1:
            raise ValueError("at least one bit")
        self.bits = [Bit(link) for link in links]
        self.timing = Timing(wait)
        self.weights = tuple(int(weight) for weight in weights)
        if len(self.weights) != LEVELS or any(w not in (1, 2, 4) for w in self.weights):
            raise ValueError("weights must be three of 1, 2 and 4")
        # margins reach down to NO_PASS, so rho must cover a weighted span of 2 * 128
        if rho <= 2 * sum(self.weights) * -NO_PASS:
            raise ValueError("rho must exceed 2 * sum(weights) * 128")
        self.rho = int(rho)
        self.clock = 0
        self.steps = {}
        self.delay = RESET_DELAY
        self.eyes = []

    def charge(self, step, words):
        self.clock += words
        self.steps[step] = self.steps.get(step, 0) + words

    # trim
    def trim(self):
        for bit in self.bits:
            low = np.zeros((BANKS, LEVELS), dtype=int)
            high = np.full((BANKS, LEVELS), DAC_CODES - 1)
            seen_one = np.zeros((BANKS, LEVELS), dtype=bool)
            seen_zero = np.zeros((BANKS, LEVELS), dtype=bool)
            inputs = (bit.trim_input[:, None] + bit.offset)[:, :, None]
            for _ in range(7):
                middle = (low + high) // 2
                ones = (inputs > bit.threshold(middle))[:, :, 0]
                high = np.where(ones, high, middle)
                low = np.where(ones, middle + 1, low)
                seen_one |= ones
                seen_zero |= ~ones
            bit.zeros = low
            bit.rail = ((low == DAC_CODES - 1) & ~seen_zero) | ((low == 0) & ~seen_one)
        self.charge("trim", self.timing.trim)

    # density
    def crossing(self, boosts, delay, targets):
        """Per bit, the lowest code at which at most the target count of 64 decisions are ones."""
        targets = np.tile(np.asarray(targets), (BANKS, 1))
        found = []
        for bit, boost in zip(self.bits, boosts):
            inputs = bit.inputs(boost, delay)
            low = np.zeros((BANKS, LEVELS), dtype=int)
            high = np.full((BANKS, LEVELS), DAC_CODES - 1)
            for probe in range(7):
                start = self.clock + probe * self.timing.probe(DENSITY_WORDS)
                positions = window(self.timing.first_issued(start), DENSITY_WORDS)
                middle = (low + high) // 2
                ones = (inputs[:, :, positions] > bit.threshold(middle)).sum(axis=2)
                below = ones <= targets
                high = np.where(below, middle, high)
                low = np.where(below, low, middle + 1)
            found.append(low)
        self.charge("density", self.timing.crossing)
        return found

    def plateau(self, boosts, delay):
        first = self.crossing(boosts, delay, INNER)
        second = self.crossing(boosts, delay, OUTER)
        return [(a + b + 1) // 2 - bit.zeros for a, b, bit in zip(first, second, self.bits)]

    # centre
    def centre(self, boosts, mids):
        """DLY sweep; returns which bits found a clean code of their own. The
        window is common to those bits, so a bit that cannot be calibrated
        does not move the others."""
        thresholds = []
        for bit, mid in zip(self.bits, mids):
            codes = np.clip(bit.zeros[:, 1] + mid, 0, DAC_CODES - 1)
            thresholds.append(bit.table[np.arange(BANKS), 1, codes])
        errors = np.zeros((len(self.bits), DELAY_CODES), dtype=int)
        clean = np.ones((len(self.bits), DELAY_CODES), dtype=bool)
        for delay in range(DELAY_CODES):
            start = self.timing.first_issued(self.clock) + delay * (GUARD + PROBE_WORDS) + GUARD
            positions = window(start, PROBE_WORDS)
            for index, (bit, boost, threshold) in enumerate(zip(self.bits, boosts, thresholds)):
                decisions = bit.inputs(boost, delay)[:, 1, :] > threshold[:, None]
                for bank in range(BANKS):
                    count = self_sync_errors(decisions[bank], positions)
                    errors[index, delay] += count
                    clean[index, delay] &= count == 0
        live = clean.any(axis=1)
        counted = live if live.any() else np.ones(len(self.bits), dtype=bool)
        common = clean[counted].all(axis=0) if live.any() else np.zeros(DELAY_CODES, dtype=bool)
        run = widest_run(common)
        if run is None:
            self.delay = int(errors[counted].sum(axis=0).argmin())
        else:
            self.delay = (run[0] + run[1]) // 2
        self.eyes = eye_centres(common)
        self.charge("centre", self.timing.centre)
        return live

    def seed_and_centre(self, boosts, delay):
        """Mid seeds and DLY sweep. Bits that found no clean code retry once at
        boost 7 with new mid seeds, and the sweep is repeated for the byte."""
        boosts = list(boosts)
        self.delay = delay
        mids = [codes[:, 1] for codes in self.plateau(boosts, delay)]
        live = self.centre(boosts, mids)
        retry = [index for index, boost in enumerate(boosts) if not live[index] and boost != RETRY_BOOST]
        if not retry:
            return boosts, mids
        for index in retry:
            boosts[index] = RETRY_BOOST
        self.delay = delay
        again = self.plateau(boosts, delay)
        for index in retry:
            mids[index] = again[index][:, 1]
        self.centre(boosts, mids)
        return boosts, mids

    # align
    def align(self, boosts, starts):
        """Word rotation from seven bank-0 mid decisions of one word, searched over the 127 phases."""
        issued = self.timing.first_issued(self.clock)
        positions = window(issued, 1)[:7]
        reference = self.bits[0].reference
        for bit, boost, start in zip(self.bits, boosts, starts):
            code = bit.dac_codes(thresholds_of(start))[0, 1]
            captured = bit.inputs(boost, self.delay)[0, 1, positions] > bit.table[0, 1, code]
            bit.rotation = 0
            for rotation in range(PERIOD):
                if ((reference[(ui_of(0, positions) + rotation) % PERIOD] > 1) == captured).all():
                    bit.rotation = rotation
                    break
            bit.shift = 0
            bit.expected = expected_decisions(reference, bit.rotation)
            bit.passes = {}
        self.charge("align", self.timing.align)

    # simplex
    def cost(self, record, mask):
        if record.margins is None:
            return INFEASIBLE + record.excess
        total = -sum(w * m for w, m in zip(self.weights, record.margins))
        return total + self.rho * sum(max(0, mask - m) ** 2 for m in record.margins)

    def simplex(self, starts, steps, timeout):
        first = self.clock
        outcomes = []
        for bit, start in zip(self.bits, starts):
            start = bit.clamp(start)
            signed = []
            for axis, step in enumerate(steps):
                vertex = list(start)
                vertex[axis] += step
                signed.append(-step if bit.excess(vertex) else step)
            state = {"best": NO_PASS, "count": 0}
            bit.trace = []

            def measure(vertex, bit=bit, state=state):
                vertex, record = bit.evaluate(vertex, self.delay)
                state["count"] += 1
                if record.margins is not None:
                    state["best"] = max(state["best"], min(record.margins))
                bit.trace.append(TracePoint(first + state["count"] * self.timing.evaluation, state["best"],
                                            tuple(vertex)))
                return vertex, record

            cost = lambda record, state=state: self.cost(record, state["best"] + 1)
            outcome = minimize(measure, cost, start, signed, timeout, accept=lambda record: record.worst > 0)
            outcomes.append(outcome)
        self.charge("simplex", max(outcome.evaluations for outcome in outcomes) * self.timing.evaluation)
        return outcomes

    # finish
    def weighted(self, record):
        margins = record.margins if record.margins is not None else (NO_PASS,) * LEVELS
        return sum(w * m for w, m in zip(self.weights, margins))

    def judge(self, outcomes, offsets, delay):
        """Each bit's (worst, weighted sum) at every boost column at one delay, and
        its best column, the first on a tie."""
        keys = np.zeros((len(self.bits), len(offsets), 2), dtype=int)
        for index, (bit, outcome) in enumerate(zip(self.bits, outcomes)):
            for column, offset in enumerate(offsets):
                vertex = (outcome.vertex[0] + offset, *outcome.vertex[1:])
                record = bit.evaluate(vertex, delay)[1]
                keys[index, column] = (record.worst, self.weighted(record))
        choice = [max(range(len(offsets)), key=lambda column, row=row: (tuple(row[column]), -column))
                  for row in keys]
        return keys, choice

    def byte_key(self, keys, choice, counted):
        rows = [keys[index, choice[index]] for index in range(len(self.bits)) if counted[index]]
        return min(int(row[0]) for row in rows), sum(int(row[1]) for row in rows)

    def finish(self, outcomes, offsets):
        """DLY within four codes of the centre of the widest clean run of the
        sweep and of the widest of the others, at the simplex's boost and its
        offsets, each row judged by the byte's worst margin over the bits that
        have an eye, ties by the summed weighted margins, then the widest run,
        then nearness to the centre; each bit at its best boost there, each
        slicer at its own midpoint. The expected stream is moved by the eye's
        symbol shift."""
        counted = [outcome.record.worst > 0 for outcome in outcomes]
        if not any(counted):
            counted = [True] * len(outcomes)
        eyes = self.eyes or [(self.delay, 0)]

        best = None
        for centre, shift in eyes:
            for bit in self.bits:
                bit.shift_to(shift)
            low = min(max(centre - FINISH_DELAYS // 2, 0), DELAY_CODES - FINISH_DELAYS)
            for delay in range(low, low + FINISH_DELAYS):
                keys, choice = self.judge(outcomes, offsets, delay)
                key = (*self.byte_key(keys, choice, counted), shift == 0, -abs(delay - centre), -delay)
                if best is None or key > best[0]:
                    best = (key, shift, delay, choice)
        _, shift, self.delay, choice = best
        for bit in self.bits:
            bit.shift_to(shift)

        chosen = []
        for index, (bit, outcome) in enumerate(zip(self.bits, outcomes)):
            vertex = (outcome.vertex[0] + offsets[choice[index]], *outcome.vertex[1:])
            vertex, record = bit.evaluate(vertex, self.delay)
            codes, margins = bit.settle(vertex, record)
            chosen.append((vertex, codes, margins))
        self.charge("finish", self.timing.finish(offsets, len(eyes)))
        return chosen

    def density(self, boosts):
        return self.plateau(boosts, self.delay)

    def result(self, outcomes, chosen, density):
        results = []
        for bit, outcome, (vertex, codes, margins), relative in zip(self.bits, outcomes, chosen, density):
            margins = np.asarray(margins)
            status = Status(timeout=outcome.timed_out, margin_low=bool(margins.min() <= 0),
                            trim_rail=bool(bit.rail.any()))
            results.append(BitResult(boost=int(vertex[0]), delay=self.delay, dac_codes=codes,
                                     thresholds=thresholds_of(vertex), zeros=bit.zeros.copy(), density=relative,
                                     margins=margins, worst_margin=int(margins.min()),
                                     evaluations=outcome.evaluations, status=status, trace=bit.trace,
                                     rotation=(bit.rotation + bit.shift) % PERIOD))
        return ByteResult(results, self.delay, self.clock, dict(self.steps))


def as_links(links):
    return list(links) if isinstance(links, (list, tuple)) else [links]


def train(links, timeout=TIMEOUT, weights=(1, 1, 1), rho=RHO, wait=WAIT, steps=START_STEPS):
    """Training from reset: trim, mid seeds, centre, outer seeds, align, simplex, finish, density."""
    trainer = Trainer(as_links(links), weights, rho, wait)
    count = len(trainer.bits)
    trainer.trim()

    boosts, mids = trainer.seed_and_centre([RESET_BOOST] * count, RESET_DELAY)
    outer = trainer.plateau(boosts, trainer.delay)
    starts = []
    for bit, boost, mid, codes in zip(trainer.bits, boosts, mids, outer):
        seeds = np.stack([codes[:, 0], mid, codes[:, 2]], axis=1)
        starts.append(bit.clamp(vertex_of(boost, level_codes(seeds))))
    trainer.align(boosts, starts)

    outcomes = trainer.simplex(starts, steps, timeout)
    chosen = trainer.finish(outcomes, FINISH_OFFSETS)
    density = trainer.density([vertex[0] for vertex, _, _ in chosen])
    return trainer.result(outcomes, chosen, density)


def retrain(links, state, timeout=RETRAIN_TIMEOUT, weights=(1, 1, 1), rho=RHO, wait=WAIT, steps=RETRAIN_STEPS):
    """Seeded retrain at idle exit from the codes and density codes of an earlier training:
    bias wait, trim, mid seeds, centre, outer seeds, shifted start, align, simplex, finish, density."""
    trainer = Trainer(as_links(links), weights, rho, wait)
    trainer.charge("wait", BIAS_WAIT)
    trainer.trim()

    boosts, mids = trainer.seed_and_centre([bit.boost for bit in state.bits], state.delay)
    outer = trainer.plateau(boosts, trainer.delay)
    starts = []
    for bit, stored, boost, mid, codes in zip(trainer.bits, state.bits, boosts, mids, outer):
        measured = np.stack([codes[:, 0], mid, codes[:, 2]], axis=1)
        shifted = stored.dac_codes - stored.zeros + measured - stored.density
        starts.append(bit.clamp(vertex_of(boost, level_codes(shifted))))
    trainer.align(boosts, starts)

    outcomes = trainer.simplex(starts, steps, timeout)
    chosen = trainer.finish(outcomes, RETRAIN_FINISH_OFFSETS)
    density = trainer.density([vertex[0] for vertex, _, _ in chosen])
    return trainer.result(outcomes, chosen, density)


def decision_bounds(link):
    """The link's DAC table, and per boost and delay code (in that order) the
    lowest input that each slicer must call one and the highest that it must
    call zero, each (rotation, bank, level)."""
    offset, _, table = check_link(link, counts=None)
    symbols = check_symbols(link)
    expected = np.stack([expected_decisions(symbols, rotation) for rotation in range(PERIOD)])

    def bounds():
        for boost in range(link.boost_codes):
            for delay in range(link.delay_codes):
                inputs = bank_streams(link, boost, delay)[:, None, :] + offset[:, :, None]
                yield np.where(expected, inputs, np.inf).min(axis=3), np.where(expected, -np.inf, inputs).max(axis=3)

    return table, bounds()


def passing_spans(table, ones, zeros):
    """First and last passing code of every slicer for thresholds that rise with the code."""
    first = np.empty(ones.shape, dtype=int)
    last = np.empty(ones.shape, dtype=int)
    for bank in range(BANKS):
        for level in range(LEVELS):
            first[:, bank, level] = np.searchsorted(table[bank, level], zeros[:, bank, level], side="left")
            last[:, bank, level] = np.searchsorted(table[bank, level], ones[:, bank, level], side="left") - 1
    return first, last


def exhaustive(link):
    """Best worst margin over boost, delay and word rotation, each slicer at its own best code.

    The logic finds the banks and the word boundary itself, so every rotation
    of the symbols sent counts, and so does an eye one UI away.
    """
    table, bounds = decision_bounds(link)
    ascending = bool((np.diff(table, axis=2) >= 0).all())
    best = None
    for ones, zeros in bounds:
        if ascending:
            first, last = passing_spans(table, ones, zeros)
            margins = np.where(last >= first, (last - first + 2) // 2, NO_PASS)
        else:
            margins = np.empty(ones.shape, dtype=int)
            for bank in range(BANKS):
                for level in range(LEVELS):
                    thresholds = table[bank, level]
                    for rotation in range(PERIOD):
                        passes = ((thresholds >= zeros[rotation, bank, level])
                                  & (thresholds < ones[rotation, bank, level]))
                        margins[rotation, bank, level] = max(exact_margin(passes, code)
                                                             for code in range(len(thresholds)))
        worst = int(margins.min(axis=1).min(axis=1).max())
        best = worst if best is None else max(best, worst)
    return best


def sub_eye_codes(link):
    """Passing code range (first, last) of every slicer, (bank, level, 2), at
    the boost, delay and rotation of the exhaustive best worst margin; -1 and
    -1 where a slicer has no passing code there. The thresholds must rise with
    the code, as the DAC bench requires."""
    table, bounds = decision_bounds(link)
    if not (np.diff(table, axis=2) >= 0).all():
        raise ValueError("thresholds do not rise with the code")
    best, found = None, None
    for ones, zeros in bounds:
        first, last = passing_spans(table, ones, zeros)
        worst = np.where(last >= first, (last - first + 2) // 2, NO_PASS).min(axis=(1, 2))
        rotation = int(np.argmax(worst))
        if best is None or worst[rotation] > best:
            best = int(worst[rotation])
            found = np.stack([first[rotation], last[rotation]], axis=-1)
            found[last[rotation] < first[rotation]] = -1
    return found


def failing_codes_outside(link):
    """Failing codes of the sub-eyes that lie outside the DAC: two for a slicer
    with no passing code, one for each end of a passing range on a rail."""
    ranges = sub_eye_codes(link)
    closed = ranges[..., 0] < 0
    low = (ranges[..., 0] == 0) & ~closed
    high = (ranges[..., 1] == link.dac_codes - 1) & ~closed
    return int(2 * closed.sum() + low.sum() + high.sum())


def shortfall_pct(exhaustive_margin, trained_margin):
    if exhaustive_margin <= 0:
        raise ValueError("exhaustive margin is not above zero, so the shortfall is undefined")
    return 100.0 * (exhaustive_margin - trained_margin) / exhaustive_margin
