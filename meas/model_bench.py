# ------------------------------------------------------------------------------------------
# model_bench.py : real-number model against the transistors, one corner
# ------------------------------------------------------------------------------------------
"""Command bench of the real-number model. At the corner and setting that signoff sets, it
simulates the CTIA core and the S/H in short block runs (benches/model_ctia.sp,
benches/model_sh.sp), reads the model's parameters from them, and compares the model with the
transistors at full scale, tint 0. At csel 0 and 3, where the dual-mode rows read, the transistor
run is benches/dual.sp, a dual conversion of both channels and then a single one of channel A,
and the model runs with the sequencer in Icarus twice, dual from the start and single, each to
its first conversion; at csel 1 and 2 both are a single conversion (benches/channel.sp), which
saves the CI a dual run at six of the twelve points. end_err_pct is the worse of channel A's differences of the
model's reset-minus-end read from the transistors' (dual where run, and single), end_err_b_pct
channel B's, in % of 1.2 V. Channel B takes channel A's parameters: the two cores are one drawn netlist on
equal bias branches, and the corners draw no mismatch. The bench also prints the dual run's
dual-mode figures (meas/dual.py: each channel's gain against the single-mode gain, INL,
supply current per mode, switch overlap), which the dual-mode rows read, so that one run of the
two-channel core serves both. Any failed simulation or measurement exits non-zero.

Run from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CSEL set, as signoff does."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import conversion, dual, model_params, ramp  # noqa: E402
from meas.wavefile import MeasureError, print_figure, read_table  # noqa: E402

# Leaf cells come from signoff's netlist, so a deck's own copies are left out.
LEAF_FILES = {"ctia_amp.spice", "ctia_net.spice", "ctia_core.spice", "sh_amp.spice", "sh_gates.spice",
              "sh_pair.spice", "sh_hold.spice", "bias_gen.spice", "dvdd_ok.spice", "lvlshift.spice"}
MODEL_SOURCES = ["rtl/dhow_seq.sv", "model/dhow_ramp_rnm.sv", "model/dhow_ramp_tb.sv"]
UNIT_CF = 0.25e-12          # F, csel 0
CLOCK_NS = 1e9 * conversion.PERIOD
EN_RISE_NS = 2001.0         # the channel bench's en crossing half of dvdd
AVDD_RAMP_NS = 1000.0       # the channel bench's supply and photocurrent ramp
# The channel bench's first reset release: the two synchroniser edges and pd release fall on the
# clock edges at 2.05, 2.15 and 2.25 us, then the wake (conversion.WAKE, rig_base.inc's wake_clocks).
FIRST_RELEASE_NS = 2250.0 + conversion.WAKE * CLOCK_NS
SH_LEVEL_STEP = 0.3         # V, copy b's reset level below copy a's
SIM_TIMEOUT = 1800          # s, one ngspice or Icarus run


class SimulationError(Exception):
    """A simulation that did not finish or left no result."""


# ------------------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------------------
def expand(path, seen=()):
    """Deck lines with .include files inlined, leaf cell files dropped, $ROOT filled in."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = (path.parent / match.group(1).strip("'\"")).resolve()
        if target.name in LEAF_FILES and target.parent == ROOT / "spice":
            continue
        if not target.is_file():
            raise SimulationError(f"{path}: included {target} is missing")
        lines.extend(expand(target, seen + (path,)))
    return lines


def header_params(header):
    """Names that the corner's header sets with .param."""
    names = set()
    for line in Path(header).read_text().splitlines():
        if line.lower().startswith(".param"):
            names.update(re.findall(r"(\w+)\s*=", line[6:]))
    return names


def assemble(deck, folder, header, netlist, params=None, overrides=None):
    """A runnable deck in folder: title, the corner's header, the cells, params, the bench.

    A .param line of the bench that sets a name of the header's (csel, a supply) is dropped,
    so the corner and the setting hold. params come before the bench, for names it leaves
    unset; overrides come after it, before .end, since ngspice keeps the last .param of a name."""
    fixed = header_params(header)
    body = [line for line in expand(ROOT / deck)
            if not (line.lower().startswith(".param")
                    and set(re.findall(r"(\w+)\s*=", line[6:])) & fixed)]
    lines = [body[0], f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value:.6g}" for name, value in (params or {}).items()]
    lines += body[1:]
    if overrides:
        ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
        if not ends:
            raise SimulationError(f"{deck} has no .end line")
        lines[ends[-1]:ends[-1]] = [f".param {name}={value:.6g}" for name, value in overrides.items()]
    target = Path(folder) / Path(deck).name
    target.write_text("\n".join(lines) + "\n")
    return target


def ngspice(deck, folder):
    """Runs one deck in batch mode; a non-zero exit or an aborted analysis fails."""
    log = Path(folder) / (Path(deck).stem + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=SIM_TIMEOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if re.search(r"aborted|error|too small|singular", line, re.IGNORECASE)
              and not line.lower().startswith("warning")]
    if result.returncode != 0 or failed:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}; " + "; ".join(failed[:3]))
    return log


# ------------------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------------------
def overrides(parameters, setting):
    """The model's parameter override list for one setting."""
    names = {"CF": f"CF{setting}", "STEP": f"STEP{setting}", "TAU": f"TAU{setting}"}
    return ",".join(f".{names.get(name, name)}({value:.9e})" for name, value in parameters.items())


def run_us(tint=0, dual=False):
    """The channel bench's stop time (us): one conversion and 350 ns past the next release."""
    return (FIRST_RELEASE_NS + conversion.period_clocks(tint, dual) * CLOCK_NS + 350.0) / 1000.0


def stimulus_channel(current, tint=0):
    """The channel bench's input: photocurrent ramped with the supply, en at 2 us."""
    return [(0.0, 0.0, 0), (AVDD_RAMP_NS, current, 0), (EN_RISE_NS, current, 1),
            (run_us(tint) * 1000.0, current, 1)]


def run_model(parameters, setting, points, stop_us, folder, name="model", tint=0, dual=False, csel_b=None):
    """Runs the sequencer with the model on a stimulus; returns each conversion's reads of
    channel A and each dual conversion's reads of channel B. A point is (time_ns, current_a, en)
    or (time_ns, current_a, en, current_b); channel B takes A's setting unless csel_b is given."""
    folder = Path(folder)
    stimulus = folder / f"{name}_stimulus.txt"
    stimulus.write_text("".join(" ".join([f"{point[0]:.3f}", f"{point[1]:.9e}", f"{point[2]}"]
                                         + [f"{current:.9e}" for current in point[3:]]) + "\n"
                                for point in points))
    binary = folder / f"{name}.vvp"
    define = f"-DRNM_PARAMS={overrides(parameters, setting)}"
    subprocess.run(["iverilog", "-g2012", "-s", "dhow_ramp_tb", define, "-o", str(binary),
                    *[str(ROOT / source) for source in MODEL_SOURCES]],
                   check=True, timeout=SIM_TIMEOUT, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+csel={setting}",
                             f"+tint={tint}", f"+stop_us={stop_us}", f"+dual={int(bool(dual))}",
                             f"+csel_b={setting if csel_b is None else csel_b}"],
                            capture_output=True, text=True, timeout=SIM_TIMEOUT)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "conversions" not in result.stdout:
        raise SimulationError(f"model run {name}: exit {result.returncode}, {result.stderr.strip()[:200]}")
    return parse_reads(result.stdout)


def parse_reads(text):
    """Reads printed by the model's testbench, channel A's and channel B's, each
    [(reset_time_s, reset_v, end_v, charge_c)]. A garbled read line, or a count that does not
    match the lines printed, fails."""
    reads = {"read": [], "read_b": []}
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] in (["read"], ["read_b"]):
            found = reads[words[0]]
            try:
                values = [float(word) for word in words[2:]]
                if len(words) != 6 or int(words[1]) != len(found) or not all(map(math.isfinite, values)):
                    raise ValueError
                found.append((values[0] * 1e-9, values[1], values[2], values[3]))
            except ValueError:
                raise MeasureError(f"unreadable model line: {line!r}") from None
        elif words[:1] in (["conversions"], ["conversions_b"]):
            if len(words) != 2 or not words[1].isdigit() or words[0] in counts:
                raise MeasureError(f"unreadable model line: {line!r}")
            counts[words[0]] = int(words[1])
    for channel, count in (("read", "conversions"), ("read_b", "conversions_b")):
        if counts.get(count) != len(reads[channel]):
            raise MeasureError(f"the model run reports {counts.get(count)} {count} and prints "
                               f"{len(reads[channel])} {channel} lines")
    return reads["read"], reads["read_b"]


# ------------------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------------------
def block_parameters(folder, header, netlist, setting):
    """The model's parameters at this corner and setting, from the two block runs."""
    deck = assemble("benches/model_ctia.sp", folder, header, netlist)
    ngspice(deck, folder)
    parameters = model_params.ctia(Path(folder) / "model_ctia.txt")

    top = parameters["V_RESET"]
    levels = {"v1a": top, "v2a": top - ramp.FULL_SCALE, "v1b": top - SH_LEVEL_STEP, "v2b": top - SH_LEVEL_STEP}
    deck = assemble("benches/model_sh.sp", folder, header, netlist, levels)
    ngspice(deck, folder)
    parameters.update(model_params.sh(Path(folder) / "model_sh.txt", levels))
    return parameters


# Settings at which the dual-mode rows read: the transistor run is a dual conversion and then a
# single one; elsewhere a single conversion
DUAL_SETTINGS = (0, 3)


def transistor_run(folder, header, netlist):
    """benches/dual.sp's waveform, its dual conversion and then a single one."""
    deck = assemble("benches/dual.sp", folder, header, netlist)
    ngspice(deck, folder)
    return read_table(Path(folder) / "dual.txt", dual.COLUMNS + list(dual.GATES.values()), minimum_rows=100)


def transistor_single(folder, header, netlist):
    """Channel A's reset-minus-end read (V) in benches/channel.sp's single conversion."""
    deck = assemble("benches/channel.sp", folder, header, netlist)
    ngspice(deck, folder)
    found = conversion.analyse(Path(folder) / "channel.txt")
    return {"single": found.reset_level - found.end_level}


def transistor_differences(table, setting):
    """Reset-minus-end reads (V) of channel A and B in the dual conversion and of A in the single
    one."""
    settings = {"a": setting, "b": setting}
    both = dual.conversion(table, 0, settings)
    if not both.dual:
        raise MeasureError("benches/dual.sp must begin with a dual conversion")
    result = {"a": both.channels["a"].difference, "b": both.channels["b"].difference}
    alone = dual.conversion(table, 1, settings)
    if alone.dual:
        raise MeasureError("benches/dual.sp must give a single conversion after the dual one")
    result["single"] = alone.channels["a"].difference
    return result


def stimulus_dual(current, tint=0):
    """benches/dual.sp's input: both photocurrents ramped with the supply, en at 2 us."""
    stop = run_us(tint, dual=True) * 1000.0
    return [(0.0, 0.0, 0, 0.0), (AVDD_RAMP_NS, current, 0, current), (EN_RISE_NS, current, 1, current),
            (stop, current, 1, current)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    setting = int(float(os.environ["SIGNOFF_CSEL"]))
    current = ramp.FULL_SCALE * UNIT_CF * 2 ** setting / 10e-6

    parameters = block_parameters(folder, header, netlist, setting)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    with_dual = setting in DUAL_SETTINGS
    single, _ = run_model(parameters, setting, stimulus_channel(current), run_us(), folder)
    if not single:
        raise MeasureError("the model made no single conversion")
    model = {"single": single[0][1] - single[0][2]}
    if with_dual:
        reads_a, reads_b = run_model(parameters, setting, stimulus_dual(current), run_us(dual=True), folder,
                                     name="model_dual", dual=True)
        if not reads_a or not reads_b:
            raise MeasureError("the model made no dual conversion")
        model.update({"a": reads_a[0][1] - reads_a[0][2], "b": reads_b[0][1] - reads_b[0][2]})
        table = transistor_run(folder, header, netlist)
        transistors = transistor_differences(table, setting)
    else:
        transistors = transistor_single(folder, header, netlist)
    error = {key: 100.0 * (model[key] - transistors[key]) / ramp.FULL_SCALE for key in transistors}

    print_figure("end_err_pct", ramp.worst(abs(error[key]) for key in error if key != "b"))
    if "b" in error:
        print_figure("end_err_b_pct", abs(error["b"]))
    for key, label in (("a", "dual_a"), ("b", "dual_b"), ("single", "single")):
        if key in error:
            print_figure(f"end_err_{label}_signed_pct", error[key])
            print_figure(f"difference_model_{label}_v", model[key])
            print_figure(f"difference_transistors_{label}_v", transistors[key])
    # the transistor run's own figures: the dual-mode rows of the project's configuration
    if with_dual:
        for name, value in dual.dual_then_single(table).items():
            print_figure(name, value)
    for name, scale, unit in [("CF", 1e12, "pf"), ("V_RESET", 1, "v"), ("STEP", 1e3, "mv"),
                              ("TAU", 1e9, "ns"), ("I_LEAK", 1e12, "pa"), ("V_LOW", 1, "v"),
                              ("TAU_WAKE", 1e6, "us"), ("GAIN_R", 1, ""), ("GAIN_E", 1, ""),
                              ("OFFS_R", 1e3, "mv"), ("OFFS_E", 1e3, "mv"), ("TAU_READ", 1e9, "ns"),
                              ("SLEW_READ", 1e-6, "v_per_us")]:
        print_figure(f"{name.lower()}_{unit}".rstrip("_"), parameters[name] * scale)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, subprocess.SubprocessError, KeyError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
