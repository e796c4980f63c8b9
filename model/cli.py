import argparse
import json
import sys
from pathlib import Path

import numpy as np

from model import lane_check, stimulus
from model.link import LinkModel, UI
from model.measure import subeye_heights


def say(name, value):
    if isinstance(value, float):
        value = f"{value:.6g}"
    print(f"{name} = {value}")


def shortfall(name, best, trained):
    """A closed eye leaves the shortfall undefined: it is left unprinted, so
    that its row is unmeasured, and the bench's other figures still print."""
    from model import training
    try:
        say(name, training.shortfall_pct(best, trained))
    except ValueError as error:
        print(f"{name} not printed: {error}", file=sys.stderr)


def phase_figures(prefix, phase, best):
    """The byte's worst margin, word clocks, evaluations, status and shortfall
    of one phase of the RTL's results; returns the worst margin."""
    bits = phase["bits"]
    worst = min(int(np.min(bit["margins"])) for bit in bits)
    say(f"{prefix}worst_margin_codes", worst)
    say(f"{prefix}word_clocks", phase["word_clocks"])
    say(f"{prefix}evaluations", max(bit["evaluations"] for bit in bits))
    say(f"{prefix}status", max(bit["status"] for bit in bits))
    shortfall(f"{prefix}shortfall_pct", best, worst)
    return worst


def controls(arguments):
    if arguments.codes:
        codes = json.loads(Path(arguments.codes).read_text())
        stimulus.write_controls(arguments.folder, codes["boost"], codes["delay"], np.array(codes["dac_codes"]))
    else:
        stimulus.write_controls(arguments.folder, arguments.boost, arguments.delay)


def sources(arguments):
    stimulus.write_lane_sources(arguments.folder, arguments.count, arguments.start, arguments.vdd,
                                arguments.offset)


def train(arguments):
    """The Python reference trained on the model's own tables, eight equal
    bits, and the logic testbench's case that the RTL is trained on next."""
    from model import tables, training
    work = Path(arguments.work)
    link = LinkModel.from_folder(work)
    say("model_clock_delay_code0_ps", link.clock_delay_s[0] * 1e12)
    say("model_symbol_shift", link.shift)
    table = tables.TableLink.from_model(link, arguments.dac_settle_ns)
    table.save(work / "link.npz")

    links = [table] * training.BITS
    byte = training.train(links)
    result = byte.bits[0]
    best = training.exhaustive(table)
    say("exhaustive_worst_margin_codes", best)
    say("ref_train_boost", result.boost)
    say("ref_train_delay", byte.delay)
    say("ref_train_worst_margin_codes", result.worst_margin)
    say("ref_train_word_clocks", byte.word_clocks)
    say("ref_train_evaluations", result.evaluations)
    shortfall("ref_train_shortfall_pct", best, result.worst_margin)
    settings = dict(training.REGISTER_DEFAULTS, reset_at=0)
    tables.write_case(work / "logic" / "cases", "model", settings, [("reset", links)], [byte])
    reach(table, gate_gain(work))
    (work / "training_trace.json").write_text(json.dumps(result.trace_rows(), indent=0))


def gate_gain(folder):
    """The CTLE's gain from its gate: the bench's gain from the pad, doubled by
    the attenuator."""
    blocks = json.loads((Path(folder) / "blocks.json").read_text())
    return 2.0 * blocks["ctle_dc_gain"]


def reach(table, gate_gain, vref_error_mv=25.0, swing=0.15, offset_mv=30.0, prefix=""):
    """Failing codes that leave the DAC with the swing off, VREF off at the CTLE's
    gate and every slicer offset the same way, in the eight combinations of the
    three signs. The gate sees half of the pad's 200 mV level steps."""
    from model import training
    from model.tables import UNIT_MV
    say(f"{prefix}r1_gate_gain", gate_gain)
    outside = 0
    for gain in (1 - swing, 1 + swing):
        for vref in (-vref_error_mv, vref_error_mv):
            for offset in (-offset_mv, offset_mv):
                varied = table.varied(gain=gain, shift_mv=vref * gate_gain,
                                      offsets_mv=table.offsets * UNIT_MV + offset)
                count = training.failing_codes_outside(varied)
                if count:
                    print(f"{prefix}r1: {count} failing codes outside the DAC at swing x{gain:.2f}, "
                          f"VREF {vref:+.0f} mV, offsets {offset:+.0f} mV", file=sys.stderr)
                outside += count
    say(f"{prefix}r1_failing_codes_outside", outside)


def rtl(arguments):
    """Figures of the RTL's training on the model, and the codes that the
    transistor lane takes from it (bit 0 of the byte)."""
    from model import tables, training
    work = Path(arguments.work)
    table = tables.TableLink.load(work / "link.npz")
    link = LinkModel.from_folder(work)
    phase = tables.read_results(work / "logic" / "cases" / "model" / "results.txt")[0]
    bits = phase["bits"]
    best = training.exhaustive(table)
    say("train_boost", bits[0]["boost"])
    say("train_delay", phase["delay"])
    worst = phase_figures("train_", phase, best)

    heights = subeye_heights(link.sample(bits[0]["boost"], phase["delay"]), link.symbols_at(phase["delay"]))
    for level in range(3):
        say(f"model_subeye_height_mv_{level}", float(heights[level]))
    codes = {"boost": int(bits[0]["boost"]), "delay": int(phase["delay"]),
             "dac_codes": bits[0]["codes"].astype(int).tolist(),
             "model_heights_mv": heights.tolist(), "worst_margin": worst, "exhaustive": int(best),
             "source": "RTL (hydas_byte) trained on this corner's model"}
    (work / "codes.json").write_text(json.dumps(codes, indent=1))


def retrain(arguments):
    """The Python reference trained on the idle-entry condition's tables and
    retrained at idle exit on the exit condition's, and the logic testbench's
    case with both phases. The slower DAC settling of the two serves both."""
    from model import tables, training
    out = Path(arguments.out)
    links = {}
    for name, folder in (("entry", arguments.entry), ("exit", arguments.exit)):
        link = LinkModel.from_folder(Path(folder))
        links[name] = tables.TableLink.from_model(link, arguments.dac_settle_ns)
        links[name].save(out / f"link_{name}.npz")
        say(f"{name}_clock_delay_code0_ps", link.clock_delay_s[0] * 1e12)
        reach(links[name], gate_gain(folder), prefix=f"{name}_")

    phases = [("reset", [links["entry"]] * training.BITS), ("retrain", [links["exit"]] * training.BITS)]
    trained = training.train(phases[0][1])
    retrained = training.retrain(phases[1][1], trained)
    best = training.exhaustive(links["exit"])
    say("entry_exhaustive_worst_margin_codes", training.exhaustive(links["entry"]))
    say("exhaustive_worst_margin_codes", best)
    say("ref_entry_delay", trained.delay)
    say("ref_entry_boost", trained.bits[0].boost)
    say("ref_delay", retrained.delay)
    say("ref_boost", retrained.bits[0].boost)
    say("ref_worst_margin_codes", retrained.bits[0].worst_margin)
    say("ref_word_clocks", retrained.word_clocks)
    shortfall("ref_shortfall_pct", best, retrained.bits[0].worst_margin)
    settings = dict(training.REGISTER_DEFAULTS, reset_at=0)
    tables.write_case(out / "logic" / "cases", "retrain", settings, phases, [trained, retrained])


def rtl_retrain(arguments):
    """Figures of the RTL's retrain at idle exit: the second phase of the case."""
    from model import tables, training
    out = Path(arguments.out)
    exit_link = tables.TableLink.load(out / "link_exit.npz")
    phases = tables.read_results(out / "logic" / "cases" / "retrain" / "results.txt")
    if len(phases) != 2:
        raise tables.TableError(f"the retrain case has {len(phases)} phases, not 2")
    best = training.exhaustive(exit_link)
    for name, phase in zip(("entry", "exit"), phases):
        say(f"{name}_delay", phase["delay"])
        say(f"{name}_boost", phase["bits"][0]["boost"])
    phase_figures("", phases[1], best)


def check(arguments):
    """Figures of the transistor lane, over its segments: each segment folder
    holds lane.txt and segment.json (start time, preamble and compared count)."""
    work = Path(arguments.work)
    blocks = json.loads((work / "blocks.json").read_text())
    codes = json.loads((work / "codes.json").read_text())
    vdd, vddq = blocks["vdd"], blocks["vddq"]
    folders = sorted(work.glob("lane/segment*"))
    if not folders:
        raise lane_check.MeasurementError(f"{work}/lane holds no segment")

    errors = symbols = bubbles = 0
    runs = []
    energy = []
    for folder in folders:
        segment = json.loads((folder / "segment.json").read_text())
        table = lane_check.read_lane(folder / "lane.txt")
        window_start = segment["start"] + segment["preamble"] * UI
        window_stop = window_start + segment["compared"] * UI
        edges, words = lane_check.demux_words(table, vdd, arguments.word_sample_ps * 1e-12)
        result = lane_check.compare(edges, words, segment["start"] + arguments.settle_ns * 1e-9,
                                    segment["first"], segment["compared"])
        say(f"symbol_errors_{folder.name}", result[0])
        say(f"word_rotation_{folder.name}", result[1])
        errors += result[0]
        bubbles += result[2]
        symbols += segment["compared"]
        runs.append(lane_check.eye_samples(table, vdd, window_start, window_stop,
                                           blocks["aperture_ps"] * 1e-12))
        energy.append(lane_check.lane_energy(table, vdd, vddq, window_start, window_stop))
    say("symbol_errors", errors)
    say("symbols", symbols)
    say("thermometer_bubbles", bubbles)

    heights, widths, scan = lane_check.lane_eye(runs)
    for level in range(3):
        say(f"subeye_height_mv_{level}", float(heights[level]))
        say(f"subeye_width_ui_{level}", float(widths[level]))
    say("subeye_height_mv", float(heights.min()))
    say("subeye_width_ui", float(widths.min()))
    np.savetxt(work / "eye_scan.txt", scan, header="shift_ui height0_mv height1_mv height2_mv")
    peak_ps = lane_check.eye_peak_shift(scan) * UI * 1e12
    step_ps = lane_check.dly_step_ps(blocks["line_delays_ps"], codes["delay"])
    say("eye_peak_shift_ps", peak_ps)
    say("dly_step_ps", step_ps)
    say("eye_peak_offset_steps", abs(peak_ps) / step_ps)

    say("energy_pj_per_bit", float(np.mean(energy)))
    # a closed transistor sub-eye leaves the agreement undefined, and its row unmeasured
    try:
        say("model_error_pct", lane_check.model_error_pct(codes["model_heights_mv"], heights))
    except lane_check.MeasurementError as error:
        print(f"model_error_pct not printed: {error}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.cli")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("controls")
    command.add_argument("folder")
    command.add_argument("--boost", type=int, default=0)
    command.add_argument("--delay", type=int, default=0)
    command.add_argument("--codes")
    command.set_defaults(run=controls)

    command = commands.add_parser("sources")
    command.add_argument("folder")
    command.add_argument("--count", type=int, required=True)
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--offset", type=int, default=0)
    command.set_defaults(run=sources)

    command = commands.add_parser("train")
    command.add_argument("work")
    command.add_argument("--dac-settle-ns", type=float, required=True)
    command.set_defaults(run=train)

    command = commands.add_parser("rtl")
    command.add_argument("work")
    command.set_defaults(run=rtl)

    command = commands.add_parser("retrain")
    command.add_argument("entry")
    command.add_argument("exit")
    command.add_argument("out")
    command.add_argument("--dac-settle-ns", type=float, required=True)
    command.set_defaults(run=retrain)

    command = commands.add_parser("rtl-retrain")
    command.add_argument("out")
    command.set_defaults(run=rtl_retrain)

    command = commands.add_parser("check")
    command.add_argument("work")
    command.add_argument("--word-sample-ps", type=float, default=200.0)
    command.add_argument("--settle-ns", type=float, default=8.0)
    command.set_defaults(run=check)

    arguments = parser.parse_args(argv)
    arguments.run(arguments)
    return 0


if __name__ == "__main__":
    sys.exit(main())
