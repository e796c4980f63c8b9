from pathlib import Path

import numpy as np

from model.link import UI
from model.prbs import gray_symbols, PERIOD

EDGE = 40e-12
SOURCE_OHMS = 100
NEIGHBOUR_SEEDS = (0x35, 0x5A)


def segment_drive(symbols, segment):
    """Predriver input of one POD segment: on (high) while 3 - s > segment."""
    return (3 - np.asarray(symbols)) > segment


def pwl(levels, start, vdd):
    """PWL points for a bit stream that changes at start + k * UI."""
    points = [(0.0, float(levels[0]) * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = start + index * UI
            points.append((edge, float(levels[index - 1]) * vdd))
            points.append((edge + EDGE, float(levels[index]) * vdd))
    return " ".join(f"{time:.6e} {value:.4f}" for time, value in points)


def source(name, node, levels, start, vdd):
    return (f"v{name} {node}_source 0 pwl({pwl(levels, start, vdd)})\n"
            f"r{name} {node}_source {node} {SOURCE_OHMS}\n")


def lane_sources(count, start, vdd, offset=0):
    """Victim and neighbours as Gray-mapped PRBS7 from symbol offset on,
    symbol j launched at start + j * UI, and the strobe with STBP rising half
    a UI after each even launch (SP and SN drive the strobe legs' segments, so
    they are inverted)."""
    index = (offset + np.arange(count)) % PERIOD
    streams = {"v": gray_symbols(PERIOD)[index]}
    for name, seed in zip("ab", NEIGHBOUR_SEEDS):
        streams[name] = gray_symbols(PERIOD, seed)[index]
    text = ""
    for name, symbols in streams.items():
        for segment in range(3):
            text += source(f"{name}{segment}", f"{name}{segment}", segment_drive(symbols, segment), start, vdd)

    strobe = np.arange(count + 1) % 2 == 0
    half = start + UI / 2 - UI
    text += source("sp", "sp", np.concatenate([[True], ~strobe]), half, vdd)
    text += source("sn", "sn", np.concatenate([[False], strobe]), half, vdd)
    return text


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def controls(boost, delay, dac_codes):
    """Static code inputs as the logic's registers would hold them."""
    lines = []
    for bit, level in zip(range(2, -1, -1), code_bits(boost, 3)):
        lines.append(f"vbst{bit} bst{bit} 0 {{vdd*{level}}}")
    for bit, level in zip(range(5, -1, -1), code_bits(delay, 6)):
        lines.append(f"vdly{bit} dly{bit} 0 {{vdd*{level}}}")
    dac_codes = np.asarray(dac_codes)
    if dac_codes.shape != (2, 3) or dac_codes.min() < 0 or dac_codes.max() > 127:
        raise ValueError(f"DAC codes must be a 2 x 3 array of 0 to 127, got {dac_codes.tolist()}")
    for bank in range(2):
        for level in range(3):
            for bit, value in zip(range(6, -1, -1), code_bits(int(dac_codes[bank, level]), 7)):
                lines.append(f"vc{bank}{level}_{bit} c{bank}{level}_{bit} 0 {{vdd*{value}}}")
    return "\n".join(lines) + "\n"


def write_controls(folder, boost=0, delay=0, dac_codes=None):
    if dac_codes is None:
        dac_codes = np.full((2, 3), 64)
    Path(folder, "codes.spice").write_text(controls(boost, delay, dac_codes))


def write_lane_sources(folder, count, start, vdd, offset=0):
    Path(folder, "sources.spice").write_text(lane_sources(count, start, vdd, offset))
