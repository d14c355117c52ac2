# ------------------------------------------------------------------------------------------
# model_bench.py : real-number model against the transistors, one corner
# ------------------------------------------------------------------------------------------
"""Command bench of the real-number model. At the corner and setting that signoff sets, it
simulates the CTIA core and the S/H in short block runs (benches/model_ctia.sp,
benches/model_sh.sp), reads the model's parameters from them, runs the model with the
sequencer in Icarus through one full-scale conversion at tint 0, runs the transistor channel's
own conversion (benches/channel.sp, at its default tint 0), and prints end_err_pct: the
difference of the model's reset-minus-end read from the transistors', in % of 1.2 V. Any failed
simulation or measurement exits non-zero.

Run from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CSEL set, as signoff does."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import conversion, model_params, ramp  # noqa: E402
from meas.wavefile import MeasureError, print_figure, read_table  # noqa: E402

# Leaf cells come from signoff's netlist, so a deck's own copies are left out.
LEAF_FILES = {"ctia_amp.spice", "ctia_net.spice", "ctia_core.spice", "sh_amp.spice", "sh.spice",
              "bias_gen.spice", "dvdd_ok.spice", "lvlshift.spice"}
MODEL_SOURCES = ["rtl/dhow_seq.sv", "model/dhow_ramp_rnm.sv", "model/dhow_ramp_tb.sv"]
UNIT_CF = 0.25e-12          # F, csel 0
CLOCK_NS = 1e9 * conversion.PERIOD
EN_RISE_NS = 2001.0         # the channel bench's en crossing half of dvdd
AVDD_RAMP_NS = 1000.0       # the channel bench's supply and photocurrent ramp
# The channel bench's first reset release: the two synchroniser edges and pd release fall on the
# clock edges at 2.05, 2.15 and 2.25 us, then the wake (conversion.WAKE, rig.inc's wake_clocks).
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


def assemble(deck, folder, header, netlist, params=None):
    """A runnable deck in folder: title, the corner's header, the cells, params, the bench.

    A .param line of the bench that sets a name of the header's (csel, a supply) is dropped,
    so the corner and the setting hold."""
    fixed = header_params(header)
    body = [line for line in expand(ROOT / deck)
            if not (line.lower().startswith(".param")
                    and set(re.findall(r"(\w+)\s*=", line[6:])) & fixed)]
    lines = [body[0], f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value:.6g}" for name, value in (params or {}).items()]
    lines += body[1:]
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


def run_us(tint=0):
    """The channel bench's stop time (us): one conversion and 350 ns past the next release."""
    return (FIRST_RELEASE_NS + conversion.period_clocks(tint) * CLOCK_NS + 350.0) / 1000.0


def stimulus_channel(current, tint=0):
    """The channel bench's input: photocurrent ramped with the supply, en at 2 us."""
    return [(0.0, 0.0, 0), (AVDD_RAMP_NS, current, 0), (EN_RISE_NS, current, 1),
            (run_us(tint) * 1000.0, current, 1)]


def run_model(parameters, setting, points, stop_us, folder, name="model", tint=0):
    """Runs the sequencer with the model on a stimulus; returns each conversion's reads."""
    folder = Path(folder)
    stimulus = folder / f"{name}_stimulus.txt"
    stimulus.write_text("".join(f"{t:.3f} {i:.9e} {en}\n" for t, i, en in points))
    binary = folder / f"{name}.vvp"
    define = f"-DRNM_PARAMS={overrides(parameters, setting)}"
    subprocess.run(["iverilog", "-g2012", "-s", "dhow_ramp_tb", define, "-o", str(binary),
                    *[str(ROOT / source) for source in MODEL_SOURCES]],
                   check=True, timeout=SIM_TIMEOUT, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+csel={setting}",
                             f"+tint={tint}", f"+stop_us={stop_us}"], capture_output=True, text=True,
                            timeout=SIM_TIMEOUT)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "conversions" not in result.stdout:
        raise SimulationError(f"model run {name}: exit {result.returncode}, {result.stderr.strip()[:200]}")
    return parse_reads(result.stdout)


def parse_reads(text):
    """Reads printed by the model's testbench: [(reset_time_s, reset_v, end_v, charge_c)]."""
    reads, count = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["read"]:
            if len(words) != 6 or int(words[1]) != len(reads):
                raise MeasureError(f"unreadable model line: {line!r}")
            reads.append((float(words[2]) * 1e-9, float(words[3]), float(words[4]), float(words[5])))
        elif words[:1] == ["conversions"]:
            count = int(words[1])
    if count is None or count != len(reads):
        raise MeasureError(f"the model run reports {count} conversions and prints {len(reads)}")
    return reads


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


def transistor_difference(folder, header, netlist):
    """Reset-minus-end read of the transistor channel's own conversion (V)."""
    deck = assemble("benches/channel.sp", folder, header, netlist)
    ngspice(deck, folder)
    table = read_table(Path(folder) / "channel.txt", conversion.READ_COLUMNS, minimum_rows=100)
    reads = conversion.reads(table)
    return reads.reset_level - reads.end_level


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    setting = int(float(os.environ["SIGNOFF_CSEL"]))
    current = ramp.FULL_SCALE * UNIT_CF * 2 ** setting / 10e-6

    parameters = block_parameters(folder, header, netlist, setting)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    reads = run_model(parameters, setting, stimulus_channel(current), run_us(), folder)
    if not reads:
        raise MeasureError("the model made no conversion")
    model = reads[0][1] - reads[0][2]
    transistors = transistor_difference(folder, header, netlist)
    error = 100.0 * (model - transistors) / ramp.FULL_SCALE

    print_figure("end_err_pct", abs(error))
    print_figure("end_err_signed_pct", error)
    print_figure("difference_model_v", model)
    print_figure("difference_transistors_v", transistors)
    for name, scale, unit in [("CF", 1e12, "pf"), ("V_RESET", 1, "v"), ("STEP", 1e3, "mv"),
                              ("TAU", 1e9, "ns"), ("I_LEAK", 1e12, "pa"), ("V_LOW", 1, "v"),
                              ("TAU_WAKE", 1e6, "us"), ("GAIN_R", 1, ""), ("GAIN_E", 1, ""),
                              ("OFFS_R", 1e3, "mv"), ("OFFS_E", 1e3, "mv"), ("V_IDLE", 1, "v"),
                              ("TAU_READ", 1e9, "ns")]:
        print_figure(f"{name.lower()}_{unit}".rstrip("_"), parameters[name] * scale)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, subprocess.SubprocessError, KeyError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
