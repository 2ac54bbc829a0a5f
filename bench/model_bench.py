"""caecol model benches"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


from caecol import blocks, pulses  # noqa: E402
from caecol.measure import MeasureError, read_wrdata  # noqa: E402
from model import column, rate, sequence  # noqa: E402

PDK = "ihp-sg13g2"
BENCH = ROOT / "bench"
FAILURE = re.compile(r"error|too small|aborted", re.IGNORECASE)
RATE_AIM = 40.0


@dataclass(frozen=True)
class ColumnDecks:
    """The decks and netlists of one column size."""

    pixels: int
    netlist: str
    harness: str
    events: str
    noise: str
    sequence: str
    scored: tuple
    supplies: dict

    @property
    def bits(self):
        return column.address_bits(self.pixels)


# The 112-pixel harness names its supply nodes apart from the corner's parameter vddl (a node vddl on the long
# column112 line was read as {vddl}), so its waves are renamed to the 16-pixel column's vectors on reading.
COLUMNS = {
    16: ColumnDecks(16, "cells/column.spice", "column_bench.inc", "model_events.sp", "model_noise.sp",
                    "model_column.sp", blocks.SCORED_PIXELS, {}),
    112: ColumnDecks(112, "cells/column112.spice", "column112_harness.inc", "model_events112.sp",
                     "model_noise112.sp", "model_column112.sp", (111,),
                     {"v(vddh)": "v(vddh_column)", "v(vddl)": "v(vddl_column)"}),
}

# Pixel 16 primes the registers, then pixel 111 alone is scored, 40 ns later as in the 16-pixel deck. It holds
# seven lines, the slowest release of the column, and every ADDR bit changes at its event. One scored event
# in place of four keeps the rate bench within its CI share, because an event of the 112-pixel column costs
# about five times as much, so the latency spread over positions reads zero. The model's rate moved by 0.1%
# with the spread of pixels 0 and 111 (0.30 ns at typ) put back.
EVENTS112 = ((20e-9, 16), (60e-9, 111))


class BenchError(Exception):
    """A run that failed or printed no result."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def write_deck(template, target, column_level, parameters):
    """A deck with the corner's models and cells in place of the template's own includes.

    column_level is None for a deck of leaf cells, or the ColumnDecks whose column level and harness it includes.
    """
    lines = Path(template).read_text().splitlines()
    text = [lines[0], f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}",
            f".include {os.environ['PDK_ROOT']}/{PDK}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]

    # The column level includes its leaf cells by file, which would replace the corner's netlist
    # (the extracted pixel array among them), so its include lines are dropped here.
    harness = column_level.harness if column_level else COLUMNS[16].harness
    if column_level:
        text.append(f".include {ROOT}/bench/spad.spice")
        text += [line for line in (ROOT / column_level.netlist).read_text().splitlines()
                 if not line.startswith(".include")]
        text += [line for line in (BENCH / harness).read_text().splitlines()
                 if not line.startswith(".include")]
    for line in lines[1:]:
        if harness in line or "sg13g2_stdcell.spice" in line:
            continue
        text.append(line.replace("$ROOT", str(ROOT)))
    text += [f".param {name}={value}" for name, value in parameters.items()]
    text.append(".end")
    Path(target).write_text("\n".join(text) + "\n")


def simulate(folder, name):
    """Run one deck in the run folder; any ngspice error fails the bench."""
    started = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or FAILURE.search(text):
        lines = [line for line in text.splitlines() if FAILURE.search(line)] or text.splitlines()[-20:]
        raise BenchError(f"{name}: ngspice failed\n" + "\n".join(lines[:10]))
    print(f"{name}: finished in {time.monotonic() - started:.1f} s")
    return text


def printed(text, name):
    """A value that ngspice printed as 'name = value'."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise BenchError(f"no {name} in the ngspice output")
    value = float(found[-1])
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def show(name, value, digits=4):
    print(f"{name} = {'nan' if value is None else f'{value:.{digits}g}'}")


def read_waves(path, decks, needed):
    """Waves of a column run under the 16-pixel column's vector names."""
    waves = read_wrdata(path, [decks.supplies.get(name, name) for name in needed])
    for name, node in decks.supplies.items():
        if node in waves:
            waves[name] = waves.pop(node)
    return waves


def write_triggers(path, photons, pixels, title):
    path.write_text(f"* {title}\n" + "\n".join(sequence.trigger_sources(photons, pixels)) + "\n")


def block_runs(folder, code, decks=COLUMNS[16]):
    """Model parameters from the single events, the delay line gap and the cathode noise at the trip."""
    if decks.pixels != 16:
        write_triggers(folder / "events_triggers.inc", EVENTS112, decks.pixels,
                       f"model bench single events, pixel {EVENTS112[0][1]} first to prime the registers")
    write_deck(BENCH / decks.events, folder / "events.sp", decks, {"dsel": code})
    simulate(folder, "events")
    waves = read_waves(folder / "events.dat", decks, blocks.event_vectors(decks.scored, decks.bits))
    timing = blocks.summary(blocks.single_events(waves, decks.scored, decks.bits))

    write_deck(BENCH / "model_gap.sp", folder / "gap.sp", None, {"dsel": code})
    log = simulate(folder, "gap")
    gap = printed(log, "gap_ns")
    merged = printed(log, "merged_gap_ns")
    if not 0 <= merged < gap:
        raise BenchError(f"the gap search did not close: merged at {merged:.3g} ns, split at {gap:.3g} ns")

    write_deck(BENCH / decks.noise, folder / "noise.sp", None, {"trip": f"{timing['trip']:.4f}"})
    log = simulate(folder, "noise")
    quench = printed(log, "quench_ua") * 1e-6
    cathode = printed(log, "cathode_v")
    if abs(cathode - timing["trip"]) > 0.05:
        raise BenchError(f"the noise run held the cathode at {cathode:.3f} V, not the trip {timing['trip']:.3f} V")

    # White current noise integrated over the ramp to the trip gives the variance of the band above
    # 1/(2 pi^2 hold), so the density is integrated from there.
    low = 1.0 / (2 * math.pi ** 2 * timing["hold"])
    noise = blocks.noise_rms(folder / "noise.dat", low)

    parameters = column.Parameters(
        dead_time_ns=timing["dead_time"] * 1e9, hold_ns=timing["hold"] * 1e9, release_ns=timing["release"] * 1e9,
        window_ns=timing["window"] * 1e9, gap_ns=gap, take_ns=timing["take"] * 1e9,
        evt_fall_ns=timing["evt_fall"] * 1e9, latency_ns=timing["latency"] * 1e9,
        latency_spread_ns=timing["latency_spread"] * 1e9, jitter_estimate_ps=noise / timing["slew"] * 1e12,
        slew_v_per_ns=timing["slew"] * 1e-9, cathode_ff=quench / timing["slew"] * 1e15)
    parameters.check()

    # keep the parameters beside the run, the source of model/typical.json
    netlists = ("every cell of the column as signoff simulates it (extracted)" if decks.pixels == 16 else
                "the 112-pixel column, its array on the schematic with estimated loads and the column end as "
                "signoff simulates it")
    record = {"generated": f"bench/model_bench.py block runs at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, "
                           f"delay code {code}, {netlists}",
              "parameters": {name: round(value, 6) for name, value in parameters.__dict__.items()}}
    (folder / "parameters.json").write_text(json.dumps(record, indent=2) + "\n")
    for name, value in parameters.__dict__.items():
        show(name, value)
    show("trip_v", timing["trip"])
    show("quench_ua", quench * 1e6)
    show("cathode_noise_uv", noise * 1e6)
    print("jitter_estimate_ps is an estimate from .noise at the inverter input, since ngspice devices are silent "
          "in transient")
    scored = sorted(decks.scored)
    if len(scored) > 1:
        print(f"latency_spread_ns is the spread over pixels {', '.join(map(str, scored[:-1]))} and {scored[-1]} at "
              "this corner; mismatch is not sampled in this bench and is left out of the spread")
    else:
        print(f"latency_spread_ns is zero, since pixel {scored[0]} alone is scored; mismatch is not sampled in this "
              "bench either")
    return parameters


def prepare(folder):
    os.environ.setdefault("PDK", PDK)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    # Print ten digits, since six cannot tell apart the steps of a 12 us run.
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\nset numdgt=10\n")


def report(label, triggers, detected, delay):
    outcomes, unpaired = pulses.match(triggers, detected, delay)
    counts = pulses.tally(outcomes)
    show(f"{label}_detected", len(detected))
    for outcome, count in counts.items():
        show(f"{label}_{outcome}", count)
    show(f"{label}_unpaired_pulses", unpaired)
    return len(detected)


def error_pct(model_count, column_count):
    return None if column_count == 0 else 100.0 * abs(model_count - column_count) / column_count


def model_bench(folder, code, decks=COLUMNS[16]):
    parameters = block_runs(folder, code, decks)

    # write the sequence and run it on the whole column
    plan = sequence.ColumnSequence(pixels=decks.pixels)
    triggers = folder / "model_triggers.inc"
    triggers.write_text("* model bench triggers, seed {}\n{}\n".format(
        sequence.SEED, "\n".join(sequence.trigger_sources(plan.photons, decks.pixels))))
    print(f"sequence: {len(plan.column)} photons over the column in {sequence.COLUMN_LENGTH * 1e6:g} us, then "
          f"{len(plan.saturation)} into pixel {sequence.SATURATION_PIXEL} at "
          f"{sequence.SATURATION_RATE / 1e6:g} Mcount/s, run to {plan.stop * 1e6:.3f} us")
    write_deck(BENCH / decks.sequence, folder / "column.sp", decks, {"dsel": code, "stop": f"{plan.stop:.6e}"})
    simulate(folder, "column")

    # count and match both sides
    modelled = column.run(plan.photons, parameters, pixels=decks.pixels)
    waves = read_waves(folder / "column.dat", decks, pulses.pulse_vectors(decks.bits))
    measured = pulses.evt_pulses(waves, bits=decks.bits)
    results = {}
    for part, photons, inside in (("", plan.column, lambda pulse: pulse.rise < plan.split),
                                  ("saturation_", plan.saturation, lambda pulse: pulse.rise >= plan.split)):
        print(f"{part or 'column '}sequence, {len(photons)} photons")
        model_count = report(f"{part}model", photons, [pulse for pulse in modelled if inside(pulse)],
                             parameters.evt_delay)
        column_count = report(f"{part}column", photons, [pulse for pulse in measured if inside(pulse)],
                              parameters.evt_delay)
        results[part] = error_pct(model_count, column_count)
    show("count_error_pct", results[""])
    show("saturation_error_pct", results["saturation_"])


def rate_bench(folder, code, decks=COLUMNS[16]):
    parameters = block_runs(folder, code, decks)
    sweep = rate.sweep(parameters, pixels=decks.pixels)
    for point in sweep:
        print(f"input {point.input_mcps:9.2f} Mcount/s: detected {point.detected_mcps:7.2f} Mcount/s, "
              f"correct {point.correct_mcps:7.2f} Mcount/s")
    peak = rate.peak(sweep)
    show("max_rate_mcps", peak)
    if decks.pixels != 16:
        print(f"aim for the {decks.pixels}-pixel column: {RATE_AIM:g} Mcount/s, "
              f"{'met' if peak >= RATE_AIM else 'not met'} ({peak / RATE_AIM:.0%} of it)")


def main(argv):
    parser = argparse.ArgumentParser(description="Run a caecol model bench at the corner that signoff sets.")
    parser.add_argument("bench", choices=["model", "rate"])
    parser.add_argument("--pixels", type=int, choices=sorted(COLUMNS), default=16,
                        help="column size, which picks its netlist and decks")
    args = parser.parse_args(argv)
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    code = int(os.environ.get("SIGNOFF_DSEL", "1"))
    size = "" if args.pixels == 16 else f", {args.pixels} pixels"
    print(f"{args.bench} bench at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, delay code {code}{size}")
    prepare(folder)
    try:
        if args.bench == "model":
            model_bench(folder, code, COLUMNS[args.pixels])
        else:
            rate_bench(folder, code, COLUMNS[args.pixels])
    except (BenchError, MeasureError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
