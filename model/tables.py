"""Slicer-input tables through which the logic bench's stand-in answers the RTL.

Every value is an integer in units of 0.1 mV, so that the stand-in and the
Python reference compare the same numbers exactly.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from model.prbs import PERIOD, gray_symbols

UNIT_MV = 0.1
UI_COUNT = 2 * PERIOD
BOOST_CODES = 8
DELAY_CODES = 64
DAC_CODES = 128


class TableError(ValueError):
    pass


class TableLink:
    """A link given wholly by integer tables: samples[boost, delay, ui],
    thresholds[bank, level, code], offsets[bank, level], trim[bank] and the
    rotation of the symbols sent (UI u carries reference symbol u + rotation)."""

    boost_codes = BOOST_CODES
    delay_codes = DELAY_CODES
    dac_codes = DAC_CODES

    def __init__(self, samples, thresholds, offsets, trim, rotation, settle_ns=0.0):
        self.samples = np.asarray(samples)
        self.thresholds = np.asarray(thresholds)
        self.offsets = np.asarray(offsets)
        self.trim = np.asarray(trim)
        shapes = ((self.samples, (BOOST_CODES, DELAY_CODES, UI_COUNT)), (self.thresholds, (2, 3, DAC_CODES)),
                  (self.offsets, (2, 3)), (self.trim, (2,)))
        for array, shape in shapes:
            if array.shape != shape or not np.issubdtype(array.dtype, np.integer):
                raise TableError(f"table of shape {array.shape} and type {array.dtype}, expected integers {shape}")
            if np.abs(array).max(initial=0) >= 1 << 15:
                raise TableError("table value beyond 16 bits")
        if not 0 <= int(rotation) < PERIOD:
            raise TableError(f"rotation {rotation} outside 0 to {PERIOD - 1}")
        if not 0.0 <= float(settle_ns) < 1000.0:
            raise TableError(f"DAC settling {settle_ns} ns is implausible")
        self.rotation = int(rotation)
        self.settle_ns = float(settle_ns)
        self.symbols = gray_symbols(PERIOD)[(np.arange(UI_COUNT) + self.rotation) % PERIOD].astype(int)

    @property
    def offset_mv(self):
        return self.offsets.astype(float)

    @property
    def trim_sample_mv(self):
        return self.trim.astype(float)

    def sample(self, boost, delay):
        return self.samples[boost, delay].astype(float)

    def threshold_mv(self, bank, level, code):
        return float(self.thresholds[bank, level, code])

    @classmethod
    def from_model(cls, link, settle_ns):
        def units(values):
            return np.rint(np.asarray(values, dtype=float) / UNIT_MV).astype(np.int32)

        samples = units([[link.sample(boost, delay) for delay in range(link.delay_codes)]
                         for boost in range(link.boost_codes)])
        thresholds = units([[[link.threshold_mv(bank, level, code) for code in range(link.dac_codes)]
                             for level in range(3)] for bank in range(2)])
        rotation = (link.first_instant + link.shift) % PERIOD
        return cls(samples, thresholds, units(link.offset_mv), units(link.trim_sample_mv), rotation, settle_ns)

    def save(self, path):
        np.savez_compressed(path, samples=self.samples.astype(np.int16), thresholds=self.thresholds.astype(np.int16),
                            offsets=self.offsets.astype(np.int16), trim=self.trim.astype(np.int16),
                            rotation=self.rotation, settle_ns=self.settle_ns)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: missing")
        try:
            with np.load(path) as data:
                return cls(data["samples"].astype(np.int32), data["thresholds"].astype(np.int32),
                           data["offsets"].astype(np.int32), data["trim"].astype(np.int32),
                           int(data["rotation"]), float(data["settle_ns"]))
        except (KeyError, ValueError, OSError) as error:
            raise TableError(f"{path}: {error}") from None

    def varied(self, delay_shift=0, gain=1.0, shift_mv=0.0, offsets_mv=None, trim_mv=None, symbol_shift=0):
        """Another bit of the same byte: its eye moved by whole DLY codes, scaled
        about the mid level, shifted, with its own offsets and trim input, and
        its symbols moved by symbol_shift pairs of UIs (a skew of whole UIs keeps
        each symbol in its bank)."""
        codes = np.clip(np.arange(DELAY_CODES) + delay_shift, 0, DELAY_CODES - 1)
        samples = np.rint(self.samples[:, codes, :] * gain + shift_mv / UNIT_MV).astype(np.int32)
        samples = np.roll(samples, -2 * symbol_shift, axis=2)
        offsets = self.offsets if offsets_mv is None else np.rint(np.asarray(offsets_mv) / UNIT_MV).astype(np.int32)
        trim = self.trim if trim_mv is None else np.rint(np.asarray(trim_mv) / UNIT_MV).astype(np.int32)
        rotation = (self.rotation + 2 * symbol_shift) % PERIOD
        return TableLink(samples, self.thresholds, offsets, trim, rotation, self.settle_ns)

    def write_hex(self, folder):
        """Files for $readmemh: samples (boost, delay, ui), thresholds (slicer, code),
        offsets and trim inputs, each a 16-bit two's complement word a line."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for name, values in (("samples", self.samples), ("thresholds", self.thresholds),
                             ("offsets", self.offsets), ("trim", self.trim)):
            words = np.asarray(values).reshape(-1).astype(np.int64) & 0xFFFF
            (folder / f"{name}.hex").write_text("".join(f"{word:04x}\n" for word in words))


def result_lines(results):
    """expected.txt lines of the trainings of a case, one result per phase."""
    lines = []
    for index, result in enumerate(results):
        lines.append(f"phase {index} word_clocks {result.word_clocks} delay {result.delay}")
        for bit, outcome in enumerate(result.bits):
            status = (int(outcome.status.timeout) | int(outcome.status.margin_low) << 1
                      | int(outcome.status.trim_rail) << 2)

            def joined(values):
                return " ".join(str(int(value)) for value in np.asarray(values).reshape(-1))

            lines.append(f"bit {bit} boost {outcome.boost} status {status} evaluations {outcome.evaluations} "
                         f"codes {joined(outcome.dac_codes)} zeros {joined(outcome.zeros)} "
                         f"margins {joined(outcome.margins)} density {joined(outcome.density)}")
    return lines


def write_case(folder, name, settings, phases, results):
    """A logic testbench case: case.txt with its settings and phases, the
    tables of every bit and phase, and the reference's results."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"case {name}"]
    for key, value in settings.items():
        value = " ".join(str(item) for item in value) if isinstance(value, tuple) else value
        lines.append(f"{key} {value}")
    lines.append(f"settle_ps {int(round(phases[0][1][0].settle_ns * 1000))}")
    lines.append(f"phases {len(phases)}")
    for index, (event, links) in enumerate(phases):
        lines.append(f"phase {index} {event}")
        for bit, link in enumerate(links):
            link.write_hex(folder / f"bit{bit}" / f"set{index}")
    (folder / "case.txt").write_text("\n".join(lines) + "\n")
    (folder / "expected.txt").write_text("\n".join(result_lines(results)) + "\n")
    return folder


def read_results(path):
    """Results of a training per phase, as the logic testbench and the
    reference write them: a line 'phase P word_clocks N delay D', then a line
    per bit with boost, status, evaluations, six codes, six zeros, three
    margins and six density codes."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    fields = (("boost", 1), ("status", 1), ("evaluations", 1), ("codes", 6), ("zeros", 6), ("margins", 3),
              ("density", 6))
    phases = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "phase" and len(words) == 6 and words[2] == "word_clocks" and words[4] == "delay":
                if int(words[1]) != len(phases):
                    raise ValueError("phases out of order")
                phases.append({"word_clocks": int(words[3]), "delay": int(words[5]), "bits": []})
                continue
            if words[0] != "bit" or not phases or int(words[1]) != len(phases[-1]["bits"]):
                raise ValueError("not a phase or bit line in order")
            bit, position = {}, 2
            for name, count in fields:
                if words[position] != name:
                    raise ValueError(f"expected {name}")
                values = [int(word) for word in words[position + 1:position + 1 + count]]
                if len(values) != count:
                    raise ValueError(f"{name} needs {count} values")
                bit[name] = values[0] if count == 1 else np.array(values)
                position += 1 + count
            if position != len(words):
                raise ValueError("trailing words")
            for name in ("codes", "zeros", "density"):
                bit[name] = bit[name].reshape(2, 3)
            phases[-1]["bits"].append(bit)
        except (ValueError, IndexError) as error:
            raise TableError(f"{path}:{number}: unparsed line ({error})") from None
    if not phases or any(not phase["bits"] for phase in phases):
        raise TableError(f"{path}: no results")
    return phases


def export(arguments):
    from model.link import LinkModel
    link = LinkModel.from_folder(arguments.work)
    TableLink.from_model(link, arguments.settle_ns).save(arguments.output)
    print(f"wrote {arguments.output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.tables")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("export", help="tables of a lane bench's model folder")
    command.add_argument("work")
    command.add_argument("output")
    command.add_argument("--settle-ns", type=float, required=True)
    command.set_defaults(run=export)
    arguments = parser.parse_args(argv)
    arguments.run(arguments)
    return 0


if __name__ == "__main__":
    sys.exit(main())
