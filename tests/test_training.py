import json

import numpy as np
import pytest

from model import training
from model.prbs import PERIOD, gray_symbols, thermometer
from model.simplex import divide_round, minimize


class PulseLink:
    """Link from a two-pole channel and CTLE pulse response, sampled 40 DLY codes a UI."""

    boost_codes = 8
    delay_codes = 64
    dac_codes = 128

    def __init__(self, rotation=5, level_mv=110.0, offsets=((20, -20, 14), (-17, 20, -20)), vref_mv=8.0,
                 phase_codes=0.0, step_mv=3.7, pole_ui=0.6, rise_ui=0.5, trim_mv=(0.4, -0.3)):
        reference = gray_symbols(PERIOD)
        self.rotation = rotation
        self.symbols = reference[(np.arange(2 * PERIOD) + rotation) % PERIOD].astype(int)
        self.level_mv = level_mv
        self.offset_mv = np.array(offsets, dtype=float)
        self.vref_mv = vref_mv
        self.phase_codes = phase_codes
        self.step_mv = step_mv
        self.pole_ui = pole_ui
        self.rise_ui = rise_ui
        self.trim_sample_mv = np.array(trim_mv, dtype=float)
        self.gain = np.array([[0.01, -0.02, 0.015], [-0.01, 0.02, 0.0]])

    def integral(self, time, boost):
        zero, pole, peak = 0.11 * boost, self.pole_ui, 0.2
        time = np.maximum(time, 0.0)
        return (time - (pole - zero) / (pole - peak) * pole * (1 - np.exp(-time / pole))
                - (peak - zero) / (peak - pole) * peak * (1 - np.exp(-time / peak)))

    def step_response(self, time, boost):
        return (self.integral(time, boost) - self.integral(time - self.rise_ui, boost)) / self.rise_ui

    def pulse(self, time, boost):
        return self.step_response(time, boost) - self.step_response(time - 1, boost)

    def sample(self, boost, delay):
        instant = 0.9 + (delay - 32 - self.phase_codes) / 40
        taps = np.arange(-3, 30)
        weights = self.pulse(instant + taps, boost)
        levels = (self.symbols - 1.5) * self.level_mv
        index = np.arange(2 * PERIOD)
        signal = sum(weight * levels[(index - tap) % (2 * PERIOD)] for weight, tap in zip(weights, taps))
        return signal + self.vref_mv

    def threshold_mv(self, bank, level, code):
        return (code - 64) * self.step_mv * (1 + self.gain[bank, level])


class ClosedLink(PulseLink):
    def sample(self, boost, delay):
        generator = np.random.default_rng(1000 * boost + delay)
        return generator.uniform(-150.0, 150.0, 2 * PERIOD)


class TinyLink(PulseLink):
    boost_codes = 2
    delay_codes = 3
    boosts = (5, 7)
    delays = (6, 30, 36)

    def sample(self, boost, delay):
        return super().sample(self.boosts[boost], self.delays[delay])


class KinkedLink(TinyLink):
    def threshold_mv(self, bank, level, code):
        code = {70: 71, 71: 70}.get(code, code)
        return super().threshold_mv(bank, level, code)


def dac_table(link):
    return np.array([[[link.threshold_mv(bank, level, code) for code in range(link.dac_codes)]
                      for level in range(3)] for bank in range(2)])


def truth(link, boost, delay, rotation=None, sample=None, table=None):
    """Pass or fail of every code of every slicer, decision by decision."""
    shift = 0 if rotation is None else rotation - link.rotation
    symbols = link.symbols[(np.arange(2 * PERIOD) + shift) % (2 * PERIOD)]
    sample = link.sample(boost, delay) if sample is None else sample
    table = dac_table(link) if table is None else table
    passes = np.zeros((2, 3, link.dac_codes), dtype=bool)
    for bank in range(2):
        for level in range(3):
            decisions = sample[None, bank::2] + link.offset_mv[bank, level] > table[bank, level][:, None]
            passes[bank, level] = (decisions == (symbols[None, bank::2] > level)).all(axis=1)
    return passes


def span(passes):
    codes = np.flatnonzero(passes)
    return (codes.min(), codes.max()) if len(codes) else None


def brute_margin(passes):
    best = training.NO_PASS
    for code in np.flatnonzero(passes):
        up = next(step for step in range(1, 200) if code + step >= len(passes) or not passes[code + step])
        down = next(step for step in range(1, 200) if code - step < 0 or not passes[code - step])
        best = max(best, min(up, down))
    return best


def brute_exhaustive(link):
    table = dac_table(link)
    best = None
    for boost in range(link.boost_codes):
        for delay in range(link.delay_codes):
            sample = link.sample(boost, delay)
            for rotation in range(PERIOD):
                passes = truth(link, boost, delay, link.rotation + rotation, sample, table)
                worst = min(min(brute_margin(passes[bank, level]) for bank in range(2)) for level in range(3))
                best = worst if best is None else max(best, worst)
    return best


@pytest.fixture(scope="module")
def trained():
    link = PulseLink()
    return link, training.train(link), training.exhaustive(link)


def test_self_sync_check_follows_prbs7_in_each_bank():
    reference = gray_symbols(PERIOD)
    for rotation in (0, 1, 64, 126):
        for bank in range(2):
            bits = reference[(bank + 2 * np.arange(PERIOD) + rotation) % PERIOD] > 1
            assert training.self_sync_errors(bits) == 0
            flipped = bits.copy()
            flipped[40] = ~flipped[40]
            assert training.self_sync_errors(flipped) > 0
            assert training.self_sync_errors(~bits) > 0
    assert training.self_sync_errors(np.zeros(PERIOD, dtype=bool)) == PERIOD


def test_margin_searches_on_a_known_eye():
    class Counted:
        def __init__(self, flags):
            self.flags, self.count = flags, 0

        def __len__(self):
            return len(self.flags)

        def __getitem__(self, code):
            self.count += 1
            return self.flags[code]

    passes = np.zeros(128, dtype=bool)
    passes[45:61] = True
    for search in (training.bisect_failing, training.gallop_failing):
        for code, direction, distance in ((50, 1, 11), (50, -1, 6), (60, 1, 1), (45, -1, 1)):
            counted = Counted(passes)
            assert search(counted, code, direction) == distance
            assert counted.count <= 7
    wide = np.zeros(128, dtype=bool)
    wide[20:127] = True
    assert training.bisect_failing(wide, 60, 1) == 67
    assert training.bisect_failing(wide, 60, -1) == 41
    assert training.gallop_failing(wide, 60, -1) == 33
    edge = np.zeros(128, dtype=bool)
    edge[120:] = True
    assert training.bisect_failing(edge, 125, 1) == 3
    assert training.bisect_failing(edge, 125, -1) == 6
    assert training.nearest_passing(passes, 70) == 16
    assert training.nearest_passing(passes, 44) == 1
    assert training.nearest_passing(np.zeros(128, dtype=bool), 44) is None
    assert training.exact_margin(passes, 50) == 6
    assert training.exact_margin(passes, 70) == -10


def test_integer_simplex_reaches_a_bowl_floor():
    target = (3, 20, -7, 41)

    def cost(record):
        return sum((value - goal) ** 2 for value, goal in zip(record, target))

    outcome = minimize(lambda vertex: vertex, cost, (6, 0, 10, 30), (2, 4, 4, 4), 400)
    assert outcome.converged and not outcome.timed_out
    assert max(abs(value - goal) for value, goal in zip(outcome.vertex, target)) <= 1
    short = minimize(lambda vertex: vertex, cost, (6, 0, 10, 30), (2, 4, 4, 4), 7)
    assert short.timed_out and short.evaluations == 7
    assert divide_round(5, 2) == 3 and divide_round(-5, 2) == -2 and divide_round(-7, 4) == -2


def test_trim_zeros_cancel_offsets():
    link = PulseLink()
    trainer = training.Trainer(link)
    trainer.trim()
    assert trainer.steps["trim"] == 60
    assert not trainer.rail.any()
    for bank in range(2):
        for level in range(3):
            zero = trainer.zeros[bank, level]
            flip = link.trim_sample_mv[bank] + link.offset_mv[bank, level]
            assert link.threshold_mv(bank, level, zero - 1) < flip <= link.threshold_mv(bank, level, zero)


@pytest.mark.parametrize("sequence", [
    pytest.param(training.Sequence(), id="default"),
    pytest.param(training.PLAN, id="plan", marks=pytest.mark.xfail(
        strict=True, reason="a single bisection to half ones ends at an edge of the mid plateau")),
])
def test_density_seeds_lie_inside_sub_eyes(sequence):
    link = PulseLink()
    trainer = training.Trainer(link, sequence=sequence)
    trainer.trim()
    boost, mid = trainer.seed_and_centre(training.RESET_BOOST, training.RESET_DELAY)
    eyes = truth(link, boost, training.RESET_DELAY)
    for bank in range(2):
        first, last = span(eyes[bank, 1])
        assert first <= trainer.zeros[bank, 1] + mid[bank] <= last

    outer = trainer.seed_outer(boost, trainer.delay)
    eyes = truth(link, boost, trainer.delay)
    for bank in range(2):
        for column, level in enumerate((0, 2)):
            first, last = span(eyes[bank, level])
            assert first <= trainer.zeros[bank, level] + outer[bank, column] <= last


def test_centre_lands_inside_the_open_window():
    link = PulseLink()
    trainer = training.Trainer(link)
    trainer.trim()
    boost, _ = trainer.seed_and_centre(training.RESET_BOOST, training.RESET_DELAY)
    assert trainer.steps["centre"] == 64 * 18 + 4
    open_codes = [delay for delay in range(64)
                  if all(truth(link, boost, delay)[bank, 1].any() for bank in range(2))]
    assert open_codes
    assert min(open_codes) < trainer.delay < max(open_codes)
    assert all(delay in open_codes for delay in range(trainer.delay - 3, trainer.delay + 4))


@pytest.mark.parametrize("rotation", [0, 5, 100])
def test_align_finds_the_word_rotation(rotation):
    link = PulseLink(rotation=rotation)
    trainer = training.Trainer(link)
    trainer.trim()
    boost, mid = trainer.seed_and_centre(training.RESET_BOOST, training.RESET_DELAY)
    outer = trainer.seed_outer(boost, trainer.delay)
    seeds = np.stack([outer[:, 0], mid, outer[:, 1]], axis=1)
    trainer.align(boost, training.level_codes(seeds))
    assert trainer.rotation == rotation
    assert trainer.alignment_errors == 0


def test_training_reaches_exhaustive_margin(trained):
    link, result, best = trained
    assert best > 0
    assert training.shortfall_pct(best, result.worst_margin) <= 10.0
    assert result.word_clocks <= training.budget(640) <= 200_000
    assert result.word_clocks == sum(result.steps.values())
    assert result.steps["simplex"] == 300 * len(result.trace)
    assert result.status == training.Status()
    assert [point.word_clock for point in result.trace] == sorted(point.word_clock for point in result.trace)
    rows = json.loads(json.dumps(result.trace_rows()))
    assert len(rows) == len(result.trace) and rows[-1]["word_clock"] <= result.word_clocks
    assert (result.symbols() == link.symbols[(np.arange(2 * PERIOD) + result.rotation - link.rotation)
                                             % (2 * PERIOD)]).all()

    passes = truth(link, result.boost, result.delay, result.rotation)
    for level in range(3):
        assert result.margins[level] == min(training.exact_margin(passes[bank, level], result.dac_codes[bank, level])
                                            for bank in range(2))
    sample = link.sample(result.boost, result.delay)
    symbols = link.symbols[(np.arange(2 * PERIOD) + result.rotation - link.rotation) % (2 * PERIOD)]
    for bank in range(2):
        for level in range(3):
            decisions = sample[bank::2] + link.offset_mv[bank, level] > link.threshold_mv(
                bank, level, result.dac_codes[bank, level])
            assert (decisions == thermometer(symbols[bank::2])[level].astype(bool)).all()


def test_retrain_recovers_a_shifted_eye(trained):
    _, state, _ = trained
    moved = PulseLink(level_mv=99.0, offsets=((23, -16, 12), (-19, 22, -17)), vref_mv=3.0, phase_codes=6.0)
    best = training.exhaustive(moved)
    result = training.retrain(moved, state)
    assert best > 0
    assert training.shortfall_pct(best, result.worst_margin) <= 10.0
    assert result.word_clocks <= training.budget(120, retrain=True) <= 40_000
    assert result.steps["wait"] == 64
    assert not result.status.timeout and not result.status.margin_low


def test_word_clock_budgets():
    assert training.budget(640) == 196_120
    assert training.budget(120, retrain=True) == 39_848
    assert training.budget(640, sequence=training.PLAN) == 194_466
    assert training.budget(120, retrain=True, sequence=training.PLAN) == 38_278


def test_closed_eye_raises_margin_status():
    link = ClosedLink()
    result = training.train(link)
    assert result.status.margin_low
    assert result.worst_margin <= 0
    best = training.exhaustive(link)
    assert best <= 0
    with pytest.raises(ValueError):
        training.shortfall_pct(best, result.worst_margin)


def test_trim_beyond_the_dac_raises_rail_status():
    link = PulseLink(offsets=((300, -20, 14), (-17, 20, -300)))
    trainer = training.Trainer(link)
    trainer.trim()
    expected = np.zeros((2, 3), dtype=bool)
    expected[0, 0] = expected[1, 2] = True
    assert (trainer.rail == expected).all()
    assert trainer.zeros[0, 0] == 127 and trainer.zeros[1, 2] == 0
    assert training.train(link).status.trim_rail
    assert not training.train(PulseLink(offsets=((30, -30, 30), (-30, 30, -30)))).status.trim_rail


@pytest.mark.parametrize("vref_mv", [25.0, -25.0])
def test_failing_codes_stay_inside_the_dac(vref_mv):
    link = PulseLink(offsets=((30, -30, 30), (-30, 30, -30)), vref_mv=vref_mv)
    result = training.train(link)
    passes = truth(link, result.boost, result.delay, result.rotation)
    for bank in range(2):
        for level in range(3):
            first, last = span(passes[bank, level])
            assert 0 <= first - 1 and last + 1 <= 127


class ClosingLink(TinyLink):
    delays = (4, 6, 8)


@pytest.mark.parametrize("link", [TinyLink(), KinkedLink(), TinyLink(rotation=77, vref_mv=-20.0), ClosingLink()])
def test_exhaustive_matches_brute_force(link):
    assert training.exhaustive(link) == brute_exhaustive(link)


def garbled_links():
    wrong_length = PulseLink()
    wrong_length.sample = lambda boost, delay: np.zeros(253)
    not_a_number = PulseLink()
    not_a_number.sample = lambda boost, delay: np.full(2 * PERIOD, np.nan)
    offsets = PulseLink()
    offsets.offset_mv = np.zeros((3, 2))
    missing_offset = PulseLink()
    missing_offset.offset_mv = np.array([[1.0, np.nan, 0.0], [0.0, 0.0, 0.0]])
    trim = PulseLink()
    trim.trim_sample_mv = np.zeros(3)
    dac = PulseLink()
    dac.threshold_mv = lambda bank, level, code: np.nan if code == 90 else code
    codes = PulseLink()
    codes.delay_codes = 32
    return [wrong_length, not_a_number, offsets, missing_offset, trim, dac, codes]


@pytest.mark.parametrize("link", garbled_links())
def test_garbled_link_raises(link):
    with pytest.raises(ValueError):
        training.train(link)


def test_garbled_symbols_raise():
    for symbols in (np.zeros(253, dtype=int), np.full(2 * PERIOD, 4), np.arange(2 * PERIOD) % 4,
                    np.zeros(2 * PERIOD)):
        link = TinyLink()
        link.symbols = symbols
        with pytest.raises(ValueError):
            training.exhaustive(link)


def test_bad_settings_raise():
    with pytest.raises(ValueError):
        training.train(PulseLink(), weights=(1, 3, 1))
    with pytest.raises(ValueError):
        training.train(PulseLink(), rho=768)
    with pytest.raises(ValueError):
        training.Sequence(mid_seed="quarter")
    with pytest.raises(ValueError):
        training.train(PulseLink(), timeout=0)
