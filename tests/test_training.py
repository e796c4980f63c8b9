import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from links import ClosedLink, KinkedLink, PulseLink, TinyLink
from model import training
from model.prbs import PERIOD, gray_symbols, thermometer
from model.simplex import Outcome, divide_round, minimize
from model.tables import TableLink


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


def tb_cases():
    spec = importlib.util.spec_from_file_location("tb_cases", Path(__file__).parents[1] / "tb" / "cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def trained():
    link = PulseLink()
    return link, training.train(link), training.exhaustive(link)


def stream_positions():
    return np.arange(PERIOD + 1) % PERIOD


def test_self_sync_check_follows_prbs7_in_each_bank():
    reference = gray_symbols(PERIOD)
    positions = stream_positions()
    for rotation in (0, 1, 64, 126):
        for bank in range(2):
            bits = reference[(bank + 2 * np.arange(PERIOD) + rotation) % PERIOD] > 1
            assert training.self_sync_errors(bits, positions) == 0
            flipped = bits.copy()
            flipped[40] = ~flipped[40]
            # one wrong decision spoils itself and the two predictions that use it
            assert training.self_sync_errors(flipped, positions) == 3
            assert training.self_sync_errors(~bits, positions) > 0
    assert training.self_sync_errors(np.zeros(PERIOD, dtype=bool), positions) == PERIOD + 1
    with pytest.raises(IndexError):
        training.self_sync_errors(np.zeros(PERIOD, dtype=bool), [PERIOD + 5])


def test_windows_advance_eight_positions_a_word():
    assert list(training.window(0, 1)) == list(range(8))
    assert list(training.window(16, 2)[:3]) == [1, 2, 3]
    assert len(training.window(5, 16)) == 128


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
    for code, direction, distance in ((50, 1, 11), (50, -1, 6), (60, 1, 1), (45, -1, 1)):
        counted = Counted(passes)
        assert training.bisect_failing(counted, code, direction) == distance
        assert counted.count <= 7
    wide = np.zeros(128, dtype=bool)
    wide[20:127] = True
    assert training.bisect_failing(wide, 60, 1) == 67
    assert training.bisect_failing(wide, 60, -1) == 41
    edge = np.zeros(128, dtype=bool)
    edge[120:] = True
    assert training.bisect_failing(edge, 125, 1) == 3
    assert training.bisect_failing(edge, 125, -1) == 6
    assert training.nearest_passing(passes, 70) == 16
    assert training.nearest_passing(passes, 44) == 1
    assert training.nearest_passing(np.zeros(128, dtype=bool), 44) is None
    assert training.exact_margin(passes, 50) == 6
    assert training.exact_margin(passes, 70) == -10
    assert training.span_margin(45, 60, 50) == 6 and training.span_margin(45, 60, 58) == 3
    assert training.span_margin(45, 60, 40) == -5 and training.span_margin(45, 60, 63) == -3


def test_integer_simplex_reaches_a_bowl_floor():
    target = (3, 20, -7, 41)

    def cost(record):
        return sum((value - goal) ** 2 for value, goal in zip(record, target))

    outcome = minimize(lambda vertex: (vertex, vertex), cost, (6, 0, 10, 30), (2, 4, 4, 4), 400)
    assert outcome.converged and not outcome.timed_out
    assert max(abs(value - goal) for value, goal in zip(outcome.vertex, target)) <= 1
    short = minimize(lambda vertex: (vertex, vertex), cost, (6, 0, 10, 30), (2, 4, 4, 4), 7)
    assert short.timed_out and short.evaluations == 7
    never = minimize(lambda vertex: (vertex, vertex), cost, (6, 0, 10, 30), (2, 4, 4, 4), 400,
                     accept=lambda record: False)
    assert never.timed_out and never.evaluations == 400
    assert divide_round(5, 2) == 3 and divide_round(-5, 2) == -2 and divide_round(-7, 4) == -2


def test_simplex_keeps_the_vertex_that_the_measurement_moved():
    target = (3, 20, -7, 41)

    def settle(vertex):
        # the last three coordinates go straight to their goal, as a level's midpoint does
        moved = (vertex[0], *target[1:])
        return moved, moved

    def cost(record):
        return sum((value - goal) ** 2 for value, goal in zip(record, target))

    outcome = minimize(settle, cost, (6, 0, 10, 30), (2, 4, 4, 4), 400)
    assert outcome.converged and outcome.vertex == target


def test_trim_zeros_cancel_offsets():
    link = PulseLink()
    trainer = training.Trainer([link])
    trainer.trim()
    bit = trainer.bits[0]
    assert trainer.steps["trim"] == 7 * (training.WAIT + training.TRIM_WORDS)
    assert not bit.rail.any()
    for bank in range(2):
        for level in range(3):
            zero = bit.zeros[bank, level]
            flip = link.trim_sample_mv[bank] + link.offset_mv[bank, level]
            assert link.threshold_mv(bank, level, zero - 1) < flip <= link.threshold_mv(bank, level, zero)


def seeded(link):
    trainer = training.Trainer([link])
    trainer.trim()
    boosts, mids = trainer.seed_and_centre([training.RESET_BOOST], training.RESET_DELAY)
    return trainer, boosts[0], mids[0]


def test_density_seeds_lie_inside_sub_eyes():
    link = PulseLink()
    trainer, boost, mid = seeded(link)
    bit = trainer.bits[0]
    eyes = truth(link, boost, training.RESET_DELAY)
    for bank in range(2):
        first, last = span(eyes[bank, 1])
        assert first <= bit.zeros[bank, 1] + mid[bank] <= last
    outer = trainer.plateau([boost], trainer.delay)[0]
    eyes = truth(link, boost, trainer.delay)
    for bank in range(2):
        for level in (0, 2):
            first, last = span(eyes[bank, level])
            assert first <= bit.zeros[bank, level] + outer[bank, level] <= last


@pytest.mark.xfail(strict=True, reason="a single bisection to half ones ends at an edge of the mid plateau")
def test_plan_half_seed_lies_inside_the_mid_sub_eye():
    link = PulseLink()
    trainer = training.Trainer([link])
    trainer.trim()
    bit = trainer.bits[0]
    half = trainer.crossing([training.RESET_BOOST], training.RESET_DELAY, (32, 32, 32))[0]
    eyes = truth(link, training.RESET_BOOST, training.RESET_DELAY)
    for bank in range(2):
        first, last = span(eyes[bank, 1])
        assert first <= half[bank, 1] <= last


def test_centre_lands_inside_the_open_window():
    link = PulseLink()
    trainer, boost, _ = seeded(link)
    assert trainer.steps["centre"] == training.WAIT + 64 * 17
    open_codes = [delay for delay in range(64)
                  if all(truth(link, boost, delay)[bank, 1].any() for bank in range(2))]
    assert open_codes
    assert min(open_codes) < trainer.delay < max(open_codes)
    assert all(delay in open_codes for delay in range(trainer.delay - 3, trainer.delay + 4))


def test_centre_window_is_common_to_the_byte():
    early, late = PulseLink(phase_codes=-8.0), PulseLink(phase_codes=8.0)
    alone = [seeded(link)[0].delay for link in (early, late)]
    trainer = training.Trainer([early, late])
    trainer.trim()
    trainer.seed_and_centre([training.RESET_BOOST] * 2, training.RESET_DELAY)
    # a bit alone may centre on the eye one UI (40 codes of PulseLink) away
    # from the byte's, so each is taken in the byte's eye
    alone = [delay + 40 * round((trainer.delay - delay) / 40) for delay in alone]
    assert alone[0] < trainer.delay < alone[1] or alone[1] < trainer.delay < alone[0]


@pytest.mark.parametrize("rotation", [0, 5, 100])
def test_align_finds_the_word_rotation(rotation):
    link = PulseLink(rotation=rotation)
    trainer, boost, mid = seeded(link)
    outer = trainer.plateau([boost], trainer.delay)[0]
    seeds = np.stack([outer[:, 0], mid, outer[:, 2]], axis=1)
    trainer.align([boost], [training.vertex_of(boost, training.level_codes(seeds))])
    assert trainer.bits[0].rotation == rotation


def test_training_reaches_exhaustive_margin(trained):
    link, byte, best = trained
    result = byte.bits[0]
    assert best > 0
    assert training.shortfall_pct(best, result.worst_margin) <= 10.0
    assert byte.word_clocks <= training.Timing().budget(training.TIMEOUT) <= 200_000
    assert byte.word_clocks == sum(byte.steps.values())
    assert byte.steps["simplex"] == training.Timing().evaluation * result.evaluations
    assert result.status == training.Status()
    assert [point.word_clock for point in result.trace] == sorted(point.word_clock for point in result.trace)
    rows = json.loads(json.dumps(result.trace_rows()))
    assert len(rows) == len(result.trace) and rows[-1]["word_clock"] <= byte.word_clocks
    assert (result.symbols() == link.symbols[(np.arange(2 * PERIOD) + result.rotation - link.rotation)
                                             % (2 * PERIOD)]).all()

    passes = truth(link, result.boost, byte.delay, result.rotation)
    for level in range(3):
        assert result.margins[level] == min(training.exact_margin(passes[bank, level], result.dac_codes[bank, level])
                                            for bank in range(2))
    sample = link.sample(result.boost, byte.delay)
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
    byte = training.retrain(moved, state)
    assert best > 0
    assert training.shortfall_pct(best, byte.bits[0].worst_margin) <= 10.0
    assert byte.word_clocks <= training.Timing().budget(training.RETRAIN_TIMEOUT, retrain=True) <= 40_000
    assert byte.steps["wait"] == 64
    assert not byte.bits[0].status.timeout and not byte.bits[0].status.margin_low


def test_word_clock_budgets():
    timing = training.Timing()
    assert timing.evaluation == 8 + 15 * 40
    assert timing.budget(training.TIMEOUT) == 199_532
    assert timing.budget(training.RETRAIN_TIMEOUT, retrain=True) == 39_692
    assert timing.budget(training.TIMEOUT + 1) > 200_000
    assert timing.budget(training.RETRAIN_TIMEOUT + 1, retrain=True) > 40_000
    with pytest.raises(ValueError):
        training.Timing(2)


def test_closed_eye_raises_margin_and_timeout_status():
    byte = training.train(ClosedLink())
    result = byte.bits[0]
    assert result.status.margin_low and result.status.timeout
    assert result.evaluations == training.TIMEOUT
    assert result.worst_margin <= 0
    best = training.exhaustive(ClosedLink())
    assert best <= 0
    with pytest.raises(ValueError):
        training.shortfall_pct(best, result.worst_margin)


def test_trim_beyond_the_dac_raises_rail_status():
    link = PulseLink(offsets=((300, -20, 14), (-17, 20, -300)))
    trainer = training.Trainer([link])
    trainer.trim()
    expected = np.zeros((2, 3), dtype=bool)
    expected[0, 0] = expected[1, 2] = True
    assert (trainer.bits[0].rail == expected).all()
    assert trainer.bits[0].zeros[0, 0] == 127 and trainer.bits[0].zeros[1, 2] == 0
    assert training.train(link).bits[0].status.trim_rail
    assert not training.train(PulseLink(offsets=((30, -30, 30), (-30, 30, -30)))).bits[0].status.trim_rail


@pytest.mark.parametrize("vref_mv", [25.0, -25.0])
def test_failing_codes_stay_inside_the_dac(vref_mv):
    link = PulseLink(offsets=((30, -30, 30), (-30, 30, -30)), vref_mv=vref_mv)
    result = training.train(link).bits[0]
    passes = truth(link, result.boost, result.delay, result.rotation)
    for bank in range(2):
        for level in range(3):
            first, last = span(passes[bank, level])
            assert 0 <= first - 1 and last + 1 <= 127


def test_best_boost_below_the_reset_boost_is_found():
    cases = tb_cases()
    link = cases.synthetic(cases.low_boost_heights(), [28] * 8)
    best = training.exhaustive(link)
    result = training.train(link).bits[0]
    assert result.boost == 2
    assert training.shortfall_pct(best, result.worst_margin) <= 10.0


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
        training.train(PulseLink(), timeout=0)
    with pytest.raises(ValueError):
        training.train(PulseLink(), wait=64)
    with pytest.raises(ValueError):
        training.train([])


def test_a_bit_without_an_eye_leaves_the_others_trained():
    links = [PulseLink(rotation=5 + bit, phase_codes=bit - 4) for bit in range(8)]
    healthy = training.train(links)
    links[5] = ClosedLink()
    byte = training.train(links)
    assert byte.delay == healthy.delay
    for bit in range(8):
        if bit != 5:
            assert byte.bits[bit].worst_margin == healthy.bits[bit].worst_margin
    assert byte.bits[5].status.timeout and byte.bits[5].status.margin_low


def test_each_slicer_ends_at_its_own_midpoint(trained):
    link, byte, _ = trained
    result = byte.bits[0]
    passes = truth(link, result.boost, byte.delay, result.rotation)
    for bank in range(2):
        for level in range(3):
            first, last = span(passes[bank, level])
            assert result.dac_codes[bank, level] == (first + last) // 2


def brute_sub_eyes(link):
    best, spans = None, None
    for boost in range(link.boost_codes):
        for delay in range(link.delay_codes):
            for rotation in range(PERIOD):
                passes = truth(link, boost, delay, rotation)
                worst = min(brute_margin(passes[bank, level]) for bank in range(2) for level in range(3))
                if best is None or worst > best:
                    best = worst
                    spans = [[span(passes[bank, level]) for level in range(3)] for bank in range(2)]
    return spans


class ReversedClosingLink(TinyLink):
    delays = (8, 6, 4)


@pytest.mark.parametrize("link", [TinyLink(), TinyLink(vref_mv=120.0), TinyLink(vref_mv=-140.0),
                                  ClosingLink(), ReversedClosingLink(), TinyLink(vref_mv=400.0)])
def test_sub_eye_codes_match_the_decisions(link):
    found = training.sub_eye_codes(link)
    outside = 0
    for bank, row in enumerate(brute_sub_eyes(link)):
        for level, expected in enumerate(row):
            assert tuple(found[bank, level]) == (expected if expected else (-1, -1))
            if expected is None:
                outside += 2
            else:
                outside += int(expected[0] == 0) + int(expected[1] == 127)
    assert training.failing_codes_outside(link) == outside


def test_failing_codes_on_the_rails_are_counted():
    assert training.failing_codes_outside(TinyLink()) == 0
    assert training.failing_codes_outside(TinyLink(vref_mv=120.0)) == 2
    assert training.failing_codes_outside(TinyLink(vref_mv=400.0)) == 12


def test_sub_eye_codes_refuse_a_falling_dac():
    with pytest.raises(ValueError):
        training.sub_eye_codes(KinkedLink())
    dac = PulseLink()
    dac.threshold_mv = lambda bank, level, code: np.nan if code == 90 else code
    with pytest.raises(ValueError):
        training.sub_eye_codes(dac)


@pytest.mark.parametrize("flags, eyes", [
    ([(2, 6), (10, 20), (30, 31), (40, 41), (50, 60)], [(15, 0), (55, 1)]),
    ([(2, 6), (10, 20), (30, 31), (45, 60)], [(52, 0), (15, -1)]),
    ([(10, 20), (22, 22), (40, 55)], [(47, 0), (15, -1)]),
    ([(0, 3), (20, 40)], [(30, 0), (0, -1)]),
    ([(0, 12), (20, 40)], [(30, 0), (2, -1)]),
    ([(10, 30), (54, 63)], [(20, 0), (63, 1)]),
    ([(10, 20), (56, 63)], [(15, 0), (61, 1)]),
    ([(20, 40), (50, 53)], [(30, 0), (51, 1)]),
    ([(20, 30), (40, 50)], [(25, 0), (45, 1)]),
    ([(0, 63)], [(31, 0)]),
    ([(60, 63)], [(61, 0)]),
    ([], []),
])
def test_eye_centres_of_the_two_widest_runs(flags, eyes):
    clean = np.zeros(64, dtype=bool)
    for first, last in flags:
        clean[first:last + 1] = True
    assert training.eye_centres(clean) == eyes


@pytest.mark.parametrize("later_is_better", [True, False])
def test_finish_takes_the_better_eye_either_side_of_the_widest(later_is_better):
    cases = tb_cases()
    narrow_tall, wide_short = (66.0, 70.0, 66.0), (40.0, 96.0, 40.0)
    first, second = (wide_short, narrow_tall) if later_is_better else (narrow_tall, wide_short)
    closures = (1.5, 3.0) if later_is_better else (3.0, 1.5)
    link = cases.synthetic(np.tile(first, (8, 1)), [20] * 8, rotation=60, closure_mv=closures[0], seed=30,
                           later=(32, np.tile(second, (8, 1)), closures[1]))
    trainer = training.Trainer([link])
    trainer.trim()
    trainer.seed_and_centre([training.RESET_BOOST], training.RESET_DELAY)
    assert [shift for _, shift in trainer.eyes] == [0, 1 if later_is_better else -1]

    byte = training.train(link)
    best = training.exhaustive(link)
    taller = 52 if later_is_better else 20
    assert abs(byte.delay - taller) <= training.FINISH_DELAYS // 2
    assert byte.bits[0].worst_margin == best
    timing = training.Timing()
    assert byte.steps["finish"] == timing.finish(training.FINISH_OFFSETS, 2)
    assert byte.word_clocks == sum(byte.steps.values())
    passes = truth(link, byte.bits[0].boost, byte.delay, byte.bits[0].rotation)
    assert all(passes[bank, level, byte.bits[0].dac_codes[bank, level]] for bank in range(2) for level in range(3))


@pytest.mark.parametrize("best_delay", [30, 34])
def test_finish_breaks_worst_margin_ties_by_summed_margins(best_delay, monkeypatch):
    trainer = training.Trainer([PulseLink()])
    trainer.trim()
    trainer.delay, trainer.eyes = 32, [(32, 0)]
    bit = trainer.bits[0]
    vertex = (3, 10, 0, -10)

    def evaluate(candidate, delay):
        lower = 12 if delay == best_delay else 9 if abs(delay - 32) <= 2 else 5
        margins = (lower, 8, 10) if abs(delay - 32) <= 2 else (5, 5, 5)
        margins = margins if candidate[0] == vertex[0] else (4, 4, 4)
        return tuple(candidate), training.Record(margins, slicers=((8,) * 3,) * 2, spans=((None,) * 3,) * 2)

    monkeypatch.setattr(bit, "evaluate", evaluate)
    trainer.finish([Outcome(vertex, training.Record((8, 8, 8)), 1, True, False)], training.FINISH_OFFSETS)
    assert trainer.delay == best_delay
