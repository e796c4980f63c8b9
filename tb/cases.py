"""Cases of the logic testbench: the stand-in's tables for every bit and
phase, and the Python reference's results on the same tables.

python3 tb/cases.py OUTPUT_FOLDER [CASE ...] writes OUTPUT_FOLDER/CASE/ with
case.txt, expected.txt and bitN/setS/*.hex; with no case named, every case.
"""
import functools
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import training  # noqa: E402
from model.prbs import PERIOD, gray_symbols  # noqa: E402
from model import tables  # noqa: E402
from model.tables import UNIT_MV, TableLink  # noqa: E402

CASES_DIR = ROOT / "tests" / "cases"
BITS = training.BITS
SETTLE_SS_NS = 161.0


def byte_of(base, seed):
    """Eight bits of one byte from one link: each with its own phase, swing,
    offsets, trim input and word phase."""
    generator = np.random.default_rng(seed)
    bits = []
    for bit in range(BITS):
        if bit == 0:
            bits.append(base)
            continue
        bits.append(base.varied(delay_shift=int(generator.integers(-3, 4)),
                                gain=float(generator.uniform(0.94, 1.06)),
                                shift_mv=float(generator.uniform(-8.0, 8.0)),
                                offsets_mv=generator.uniform(-25.0, 25.0, (2, 3)),
                                trim_mv=generator.uniform(-1.0, 1.0, 2),
                                symbol_shift=int(generator.integers(0, PERIOD))))
    return bits


def synthetic(heights_mv, centre_codes, rotation=5, spacing_mv=120.0, closure_mv=3.0, seed=1, later=None):
    """A link whose sub-eye heights per boost code are given, closing by
    closure_mv per DLY code away from each boost's centre code on each side.

    later = (codes, heights_mv, closure_mv) adds the next symbol's eye that many
    DLY codes after each centre; the codes nearer to it sample one UI later."""
    generator = np.random.default_rng(seed)
    heights = np.asarray(heights_mv, dtype=float)
    levels = (np.arange(4) - 1.5) * spacing_mv
    pattern = ((np.arange(2 * PERIOD) * 37) % 5 - 2) / 2.0
    samples = np.zeros((8, 64, 2 * PERIOD))
    for boost in range(8):
        for delay in range(64):
            height = heights[boost]
            extra = closure_mv * abs(delay - centre_codes[boost])
            shift = 0
            if later is not None and 2 * (delay - centre_codes[boost]) > later[0]:
                height = np.asarray(later[1], dtype=float)[boost]
                extra = later[2] * abs(delay - centre_codes[boost] - later[0])
                shift = 1
            symbols = gray_symbols(PERIOD)[(np.arange(2 * PERIOD) + rotation + shift) % PERIOD].astype(int)
            upper = np.zeros(4)
            lower = np.zeros(4)
            for level in range(3):
                half = (spacing_mv - height[level]) / 2 + extra
                upper[level] = half
                lower[level + 1] = half
            upper[3] = lower[0] = 20.0
            spread = np.where(pattern >= 0, upper[symbols], lower[symbols]) * np.abs(pattern)
            samples[boost, delay] = levels[symbols] + np.sign(pattern) * spread
    samples = np.rint(np.tile(samples[:, :, :PERIOD], (1, 1, 2)) / UNIT_MV).astype(np.int32)
    codes = np.arange(128) - 64
    gains = 1 + generator.uniform(-0.02, 0.02, (2, 3))
    thresholds = np.rint(codes[None, None, :] * 3.7 * gains[:, :, None] / UNIT_MV).astype(np.int32)
    offsets = np.rint(generator.uniform(-20.0, 20.0, (2, 3)) / UNIT_MV).astype(np.int32)
    trim = np.rint(generator.uniform(-1.0, 1.0, 2) / UNIT_MV).astype(np.int32)
    return TableLink(samples, thresholds, offsets, trim, rotation, SETTLE_SS_NS)


def closed(base, seed):
    generator = np.random.default_rng(seed)
    samples = np.rint(generator.uniform(-150.0, 150.0, base.samples.shape) / UNIT_MV).astype(np.int32)
    return TableLink(samples, base.thresholds, base.offsets, base.trim, base.rotation, base.settle_ns)


def landed(corner):
    return TableLink.load(CASES_DIR / f"link_{corner}.npz")


def trade_heights():
    """Boost 3 gives the larger sum of margins, boost 5 the larger worst one."""
    heights = np.tile([24.0, 40.0, 28.0], (8, 1))
    heights[3] = (40.0, 96.0, 64.0)
    heights[5] = (48.0, 66.0, 48.0)
    heights[4] = (36.0, 80.0, 52.0)
    return heights


def later_eye_heights():
    """The first eye is wider at the mid level, which the sweep sees, and the
    eye one UI later taller at the outer levels, which set the worst margin."""
    scale = np.clip(1.0 - 0.1 * np.abs(np.arange(8) - 3), 0.4, None)[:, None]
    return scale * np.array([[40.0, 96.0, 40.0]]), scale * np.array([[66.0, 70.0, 66.0]])


def cut_eye(bit):
    """The later eye's best point past the line's last code, and one dirty code
    splitting its run."""
    link = synthetic(later_eye_heights()[0], [20] * 8, rotation=60 + bit, closure_mv=1.5, seed=40 + bit,
                     later=(42, later_eye_heights()[1], 3.0))
    generator = np.random.default_rng(50 + bit)
    samples = link.samples.copy()
    samples[:, 57, :] = np.rint(generator.uniform(-150.0, 150.0, samples[:, 57, :].shape) / UNIT_MV)
    return TableLink(samples, link.thresholds, link.offsets, link.trim, link.rotation, link.settle_ns)


def low_boost_heights():
    boosts = np.arange(8)[:, None]
    return np.clip(72.0 - 14.0 * np.abs(boosts - 2), 8.0, None) * np.ones((1, 3))


def cases():
    """Name, settings and phases (event, table sets per bit) of every case.

    Each case is built when it is called, so that a case of synthetic tables
    needs no landed table."""
    tt = functools.cache(lambda: landed("tt"))
    tt_byte = functools.cache(lambda: byte_of(tt(), 11))

    def moved():
        return [bit.varied(delay_shift=6, shift_mv=15.0) for bit in tt_byte()]

    def half():
        return [bit.varied(delay_shift=-10, gain=1.2) for bit in tt_byte()]

    def impossible():
        links = list(tt_byte())
        links[5] = closed(tt_byte()[5], 5)
        return links

    def railed():
        links = list(tt_byte())
        links[2] = tt_byte()[2].varied(offsets_mv=[[300.0, 5.0, -4.0], [3.0, -6.0, 2.0]])
        return links

    return {
        "landed_tt": lambda: ({}, [("reset", tt_byte())]),
        "landed_ff": lambda: ({}, [("reset", byte_of(landed("ff"), 12))]),
        "vref_swing_high": lambda: ({}, [("reset", [bit.varied(gain=1.15, shift_mv=40.0)
                                                    for bit in byte_of(tt(), 13)])]),
        "vref_swing_low": lambda: ({}, [("reset", [bit.varied(gain=0.85, shift_mv=-40.0)
                                                   for bit in byte_of(tt(), 14)])]),
        "boost_trade": lambda: ({}, [("reset", [synthetic(trade_heights(), [30 + boost for boost in range(8)],
                                                          seed=bit) for bit in range(BITS)])]),
        "low_boost": lambda: ({}, [("reset", [synthetic(low_boost_heights(), [28] * 8, rotation=40 + bit,
                                                        seed=20 + bit) for bit in range(BITS)])]),
        "later_eye": lambda: ({}, [("reset", [synthetic(later_eye_heights()[0], [20] * 8, rotation=60 + bit,
                                                        closure_mv=1.5, seed=30 + bit,
                                                        later=(32, later_eye_heights()[1], 3.0))
                                              for bit in range(BITS)])]),
        "cut_eye": lambda: ({}, [("reset", [cut_eye(bit) for bit in range(BITS)])]),
        "idle_exit": lambda: ({}, [("reset", tt_byte()), ("retrain", moved())]),
        "half_speed": lambda: ({}, [("reset", tt_byte()), ("hs_on", half()), ("hs_off", tt_byte())]),
        "impossible": lambda: ({}, [("reset", impossible())]),
        "trim_rail": lambda: ({}, [("reset", railed())]),
        "timeout": lambda: ({"timeout_reset": 6}, [("reset", tt_byte())]),
        "reset_mid": lambda: ({"reset_at": 20000}, [("reset", tt_byte())]),
    }


SETTINGS = dict(training.REGISTER_DEFAULTS, reset_at=0)


def reference(settings, phases):
    weights = tuple(1 << value for value in settings["weights_log2"])
    results, state = [], None
    for event, links in phases:
        if event == "retrain":
            state = training.retrain(links, state, timeout=settings["timeout_retrain"], weights=weights,
                                     wait=settings["wait"])
        else:
            state = training.train(links, timeout=settings["timeout_reset"], weights=weights, wait=settings["wait"])
        results.append(state)
    return results


def write_case(folder, name):
    overrides, phases = cases()[name]()
    settings = dict(SETTINGS, **overrides)
    results = reference(settings, phases)
    tables.write_case(folder, name, settings, phases, results)
    return results


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    names = argv[2:] or list(cases())
    unknown = [name for name in names if name not in cases()]
    if unknown:
        print(f"unknown case {unknown[0]}", file=sys.stderr)
        return 2
    for name in names:
        results = write_case(argv[1], name)
        worst = min(min(bit.worst_margin for bit in result.bits) for result in results)
        print(f"{name}: {len(results)} phase(s), word clocks "
              f"{' '.join(str(result.word_clocks) for result in results)}, worst margin {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
