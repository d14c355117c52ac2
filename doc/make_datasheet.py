# ------------------------------------------------------------------------------------------
# make_datasheet.py : datasheet tables from the sign-off results
# ------------------------------------------------------------------------------------------
"""Writes doc/datasheet.md from doc/datasheet.md.in, replacing each {{table:NAME}} with a table
made from the result files of sign-off runs, and {{run}} and {{records_run}} with the names
given for them. From the project's root:

    python3 doc/make_datasheet.py --run "CI run of commit abc1234" [SPEC_FOLDER]

SPEC_FOLDER (default build/signoff/dhow_ramp/spec) is the channel configuration's run, with its
values.csv and each bench run's logs. --core is the drawn core's run folder and --records the
folder of the model's long records. A file, row or figure that a table needs and can't be read
ends the script with exit status 1. --not-run ROW=REASON prints a row that was not run as such,
with the reason, in the tables that hold it."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHANNEL_CONFIG = "signoff/dhow_ramp.toml"
CORE_CONFIG = "signoff/ctia_core.toml"
RECORDS_CONFIG = "sweeps/records.toml"
LOCKED_LIMITS = "signoff/dhow_ramp.limits.toml"

HEADER = ["row", "where", "value", "unit", "netlist"]
CORNER_ORDER = ["ss_cold", "tt", "ff_hot"]
SETTINGS = [0, 1, 2, 3]
UNIT_CF = 0.25e-12          # F, csel 0
FULL_SCALE = 1.2            # V

# Command benches run no deck that could be read for their netlists
COMMANDS = {
    "model": "model against extracted core",
    "records": "model",
    "seq_sim": "RTL with the model, Icarus",
    "seq_flow": "routed sequencer, OpenROAD",
}

# Noise estimate
BOLTZMANN = 1.380649e-23    # J/K
ELECTRON = 1.602176634e-19  # C
EULER_GAMMA = 0.5772156649
CS = 0.2e-12                # F, each hold capacitor
C_DET = 2e-12               # F, the benches' photodiode
C_DEC = 10e-12              # F, Cdec
C_GG = 0.29e-12             # F, M1's gate (spice/ctia_amp.spice)
SAMPLE_GAP = 97 * 100e-9    # s, reset sample to end sample: dhow_seq at 10 MHz


class DatasheetError(Exception):
    """An input that can't give the datasheet its table."""


# ------------------------------------------------------------------------------------------
# configurations and decks
# ------------------------------------------------------------------------------------------
def read_toml(name):
    """A configuration with its includes merged; included lists come first."""
    path = ROOT / name
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{name}: {error}") from None
    included = data.pop("include", [])
    for other in [included] if isinstance(included, str) else included:
        for key, value in read_toml(other).items():
            if isinstance(value, list):
                data[key] = value + data.get(key, [])
            else:
                data.setdefault(key, value)
    return data


@dataclass
class Config:
    name: str
    corners: dict           # name: temperature in C
    rows: dict              # name: [[spec]] entry
    benches: dict           # name: [[bench]] entry
    drawn: set              # cells simulated from their extracted layout


def load_config(name):
    data = read_toml(name)
    library = data.get("library", {})
    drawn = {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
    if "layout" in library:
        drawn |= set(library.get("cells", []))
    return Config(name=name,
                  corners={corner["name"]: float(corner["temp"]) for corner in data.get("corner", [])},
                  rows={row["name"]: row for row in data.get("spec", [])},
                  benches={bench["name"]: bench for bench in data.get("bench", [])},
                  drawn=drawn)


def deck_lines(path, title):
    """Statements of a deck or include file, continuations joined, comments and control dropped."""
    try:
        raw = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    statements, control = [], False
    for line in raw[1:] if title else raw:
        line = re.split(r"\s\$", line)[0].rstrip()
        lower = line.strip().lower()
        if lower.startswith(".control"):
            control = True
        if control:
            control = not lower.startswith(".endc")
            continue
        if not lower or lower.startswith("*"):
            continue
        if lower.startswith("+") and statements:
            statements[-1] += " " + line.strip()[1:]
        else:
            statements.append(line.strip())
    return statements


def instantiated(deck):
    """Every subcircuit that a deck instantiates, through its includes and definitions."""
    defined, top = {}, set()

    def read(path, title, seen):
        if path in seen:
            raise DatasheetError(f"{path} includes itself")
        current = None
        for statement in deck_lines(path, title):
            words = statement.split()
            key = words[0].lower()
            if key in (".include", ".inc") and len(words) > 1:
                name = words[1].strip("'\"")
                target = next((base / name for base in (path.parent, ROOT) if (base / name).is_file()), None)
                if target is None:
                    raise DatasheetError(f"{path}: included {name} is missing")
                read(target.resolve(), False, seen | {path})
            elif key == ".subckt":
                current = words[1].lower()
                defined.setdefault(current, set())
            elif key == ".ends":
                current = None
            elif key.startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                if names:
                    (defined[current] if current else top).add(names[-1].lower())

    read((ROOT / deck).resolve(), True, frozenset())
    found, pending = set(), list(top)
    while pending:
        name = pending.pop()
        if name not in found:
            found.add(name)
            pending.extend(defined.get(name, ()))
    return found


def bench_source(config, bench):
    """What a bench's figures come from: extracted core, schematic, or a command's own."""
    entry = config.benches.get(bench)
    if entry is None:
        raise DatasheetError(f"{config.name}: no bench {bench}")
    if "command" in entry:
        if bench not in COMMANDS:
            raise DatasheetError(f"{config.name}: command bench {bench} has no source in the datasheet")
        return COMMANDS[bench]
    drawn = sorted(instantiated(entry["deck"]) & config.drawn)
    if not drawn:
        return "schematic"
    return "extracted core" if drawn == ["ctia_core"] else "extracted " + ", ".join(drawn)


# ------------------------------------------------------------------------------------------
# result files
# ------------------------------------------------------------------------------------------
def parse_where(text, corners, place):
    """(corner, setting, sample) of a values.csv `where`, e.g. 'tt csel=0.0' or 'tt sample 3'."""
    words = text.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"{place}: {text!r} names no corner of {', '.join(corners)}")
    setting = sample = None
    rest = words[1:]
    try:
        while rest:
            word = rest.pop(0)
            if word.startswith("csel="):
                value = float(word[5:])
                if value not in SETTINGS:
                    raise ValueError
                setting = int(value)
            elif word == "sample" and rest:
                sample = int(rest.pop(0))
            else:
                raise ValueError
    except ValueError:
        raise DatasheetError(f"{place}: can't read {text!r}") from None
    return words[0], setting, sample


def read_values(path, corners):
    """{row: {(corner, setting, sample): value}} and {row: unit}; any unreadable line fails."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values, units = {}, {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != HEADER:
            raise DatasheetError(f"{path}: the header is not {','.join(HEADER)}")
        for number, fields in enumerate(reader, start=2):
            place = f"{path}:{number}"
            if len(fields) != len(HEADER) or not fields[0]:
                raise DatasheetError(f"{place}: {len(fields)} fields where {len(HEADER)} are needed")
            row, where, text, unit, _ = fields
            point = parse_where(where, corners, place)
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{place}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{place}: value {text!r} is not finite")
            if point in values.setdefault(row, {}):
                raise DatasheetError(f"{place}: {row} at {where} a second time")
            if units.setdefault(row, unit) != unit:
                raise DatasheetError(f"{place}: {row} in {unit!r} after {units[row]!r}")
            values[row][point] = value
    if not values:
        raise DatasheetError(f"{path}: no rows")
    return values, units


def log_figure(path, name):
    """The last value printed as 'name = number' in a run's log."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(errors="replace"), re.MULTILINE)
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        raise DatasheetError(f"{path}: no figure {name}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} is not finite")
    return value


@dataclass
class Run:
    """One sign-off run: its configuration, its spec folder and the rows it was not given."""
    config: Config
    folder: Path
    not_run: dict
    _values: tuple = None

    def values(self, row):
        """A row's {point: value} and unit. signoff leaves out a row that failed at any point, so
        such a row is read from the logs of its runs, and a run without the figure failed."""
        if self._values is None:
            self._values = read_values(self.folder / "values.csv", list(self.config.corners))
        values, units = self._values
        if row in values:
            return values[row], units[row]
        return self.logged(row), self.config.rows[row].get("unit", "")

    def logged(self, row):
        spec = self.config.rows[row]
        bench, name = spec["figure"].split(".", 1)
        found, runs = {}, 0
        for point in expected(self.config, row):
            folder = self.folder_of(bench, *point, must=False)
            if folder is None:
                continue
            runs += 1
            value = run_figure(folder, name, spec)
            if value is not None:
                found[point] = value
        if not runs:
            raise DatasheetError(f"{self.folder / 'values.csv'}: no row {row}, and no run of {bench} beside it")
        return found

    def folder_of(self, bench, corner, setting, sample=None, must=True):
        """A bench run's own folder, such as spec/BENCH/CORNER_csel_N."""
        suffix = "" if sample is None else f"_sample_{sample}"
        names = [corner + suffix] if setting is None else \
            [f"{corner}_csel_{setting}{suffix}", f"{corner}_csel_{setting}.0{suffix}"]
        for name in names:
            if (self.folder / bench / name).is_dir():
                return self.folder / bench / name
        if must:
            raise DatasheetError(f"{self.folder / bench}: no run folder {names[0]}")
        return None


def run_figure(folder, name, spec):
    """A figure printed in one run's logs, or None where the run failed or did not print it."""
    run_log = folder / "run.log"
    if run_log.is_file():
        for line in run_log.read_text(errors="replace").splitlines():
            if re.search(r"aborted|error|too small|singular", line, re.IGNORECASE) \
                    and not line.lower().startswith("warning"):
                return None
    for log in ("post.log", "command.log", "run.log"):
        path = folder / log
        if not path.is_file():
            continue
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(errors="replace"), re.MULTILINE)
        if not found:
            continue
        try:
            values = [float(value) for value in found]
        except ValueError:
            return None
        if not all(math.isfinite(value) for value in values):
            return None
        return max(values) if "max" in spec else min(values)
    return None


def expected(config, row):
    """Points at which a row runs: (corner, setting, sample)."""
    spec = config.rows.get(row)
    if spec is None:
        raise DatasheetError(f"{config.name}: no row {row}")
    at = spec.get("at", {})
    if set(at) - {"csel"}:
        raise DatasheetError(f"{config.name}: row {row} runs over {', '.join(at)}, not csel alone")
    settings = at.get("csel", [None])
    settings = settings if isinstance(settings, list) else [settings]
    samples = list(range(1, spec["samples"] + 1)) if "samples" in spec else [None]
    corners = spec.get("corners") or (["tt"] if "samples" in spec else list(config.corners))
    return [(corner, None if setting is None else int(setting), sample)
            for corner in corners for setting in settings for sample in samples]


# ------------------------------------------------------------------------------------------
# lines of a table
# ------------------------------------------------------------------------------------------
def number(value):
    if value is None:
        return "-"
    if abs(value) >= 999.5:
        return f"{value:,.0f}"
    if value == 0:
        return "0"
    return f"{value:#.3g}".rstrip(".")


def place(point, with_setting=True):
    corner, setting, sample = point
    words = [corner]
    if setting is not None and with_setting:
        words.append(f"csel {setting}")
    if sample is not None:
        words.append(f"sample {sample}")
    return " ".join(words)


def limit_text(spec):
    if spec is None or ("min" not in spec and "max" not in spec):
        return "-"
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}"
    else:
        text = f"at least {spec['min']:g}"
    return text + (" (stretch)" if spec.get("stretch") else "")


@dataclass
class Summary:
    """min, typical and max of one table line, with where each came from and the verdict."""
    points: list
    values: dict                            # point: value as shown
    missed: list = field(default_factory=list)
    not_run: str = None

    def failed(self):
        return [point for point in self.points if point not in self.values]

    def extreme(self, pick):
        if not self.values:
            return None
        point = pick(self.values, key=lambda key: self.values[key])
        return point, self.values[point]

    def typical(self):
        typical = [point for point in self.points if point[0] == "tt"]
        if not typical:
            return "-"
        found = [self.values[point] for point in typical if point in self.values]
        if len(found) < len(typical):
            return "failed"
        if len(found) == 1:
            return number(found[0])
        if all(point[2] is not None for point in typical):
            return number(sum(found) / len(found)) + " (mean)"
        low, high = number(min(found)), number(max(found))
        return low if low == high else f"{low} to {high}"


def summarise(points, data, spec=None, not_run=None, scale=None):
    """A line's summary from its points and the run's values at them (a dict of point: value)."""
    if not_run is not None:
        return Summary(points=points, values={}, not_run=not_run)
    extra = sorted(set(data) - set(points), key=str)
    if extra:
        raise DatasheetError(f"values at {place(extra[0])}, which the configuration does not run")
    shown = {point: (scale(data[point], point) if scale else data[point]) for point in points if point in data}
    missed = []
    if spec is not None:
        missed = [point for point in points if point in data
                  and (data[point] < spec.get("min", -math.inf) or data[point] > spec.get("max", math.inf))]
    return Summary(points=points, values=shown, missed=missed)


@dataclass
class Line:
    """One line of a min / typ / max table."""
    first: str
    second: str
    summary: Summary
    unit: str
    limit: str
    source: str
    judged: bool = True
    show_place: bool = False
    stretch: bool = False
    worst: bool = False     # one figure, the worst of corners that the bench sets itself


def spread(summary, pick, show_place):
    found = summary.extreme(pick)
    if found is None:
        return "-"
    point, value = found
    if all(corner == "tt" and sample is None for corner, _, sample in summary.points):
        return "-"
    if len(summary.points) == 1:
        return number(value)
    return f"{number(value)} ({place(point, with_setting=False)})" if show_place else number(value)


def result_text(line):
    summary = line.summary
    if summary.not_run is not None:
        return f"not run: {summary.not_run}"
    parts = []
    if summary.missed:
        parts.append("missed at " + listing(summary.missed, summary.values))
    failed = summary.failed()
    if failed:
        parts.append("failed at " + listing(failed) + " (no figure)")
    if parts:
        return "; ".join(parts)
    if not line.judged or line.limit == "-":
        return "-"
    return "met" + (" (stretch)" if line.stretch else "")


def listing(points, values=None, most=4):
    words = [place(point) + (f" ({number(values[point])})" if values else "") for point in points[:most]]
    if len(points) > most:
        words.append(f"{len(points) - most} more")
    return ", ".join(words)


def cells(line):
    summary = line.summary
    if summary.not_run is not None:
        low = typical = high = "not run"
    elif line.worst or len({point[0] for point in summary.points}) == 1 and summary.typical() == "-":
        # one figure: it goes on the side of its limit
        value = summary.typical() if line.worst else spread(summary, max, False)
        two_sided = " to " in line.limit or line.limit == "-"
        low = value if "at least" in line.limit or two_sided else "-"
        high = value if "at most" in line.limit or two_sided else "-"
        typical = "failed" if value == "failed" else "-"
    else:
        low = spread(summary, min, line.show_place)
        high = spread(summary, max, line.show_place)
        typical = summary.typical()
    return [line.first, line.second, low, typical, high, line.unit, line.limit if line.judged else "-",
            line.source, result_text(line)]


def markdown(header, rows):
    """A markdown table with its columns padded to one width each."""
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    lines = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |"
             for row in [header] + rows]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def min_typ_max(first, second, lines):
    return markdown([first, second, "min", "typ (tt)", "max", "unit", "limit", "source", "result"],
                    [cells(line) for line in lines])


# ------------------------------------------------------------------------------------------
# lines from rows and logs
# ------------------------------------------------------------------------------------------
def conditions(config, points, has_setting):
    settings = sorted({point[1] for point in points if point[1] is not None})
    corners = [corner for corner in config.corners if corner in {point[0] for point in points}]
    samples = {point[2] for point in points if point[2] is not None}
    words = []
    if settings and not has_setting:
        words.append("csel 0 to 3" if settings == SETTINGS else "csel " + ", ".join(map(str, settings)))
    if samples:
        words.append(f"{len(samples)} mismatch samples at {', '.join(corners)}")
    elif corners == list(config.corners):
        words.append("every corner")
    else:
        words.append(", ".join(corners) + " only")
    return ", ".join(words)


def setting_name(setting):
    return f"csel {setting} ({UNIT_CF * 2 ** setting * 1e12:g} pF)"


def row_line(run, row, first, second=None, setting=None, scale=None, unit=None, locked=None, worst=False):
    """A line of one row of a run, over every setting or at one."""
    spec = run.config.rows.get(row)
    points = [point for point in expected(run.config, row) if setting is None or point[1] == setting]
    if not points:
        raise DatasheetError(f"{run.config.name}: row {row} does not run at csel {setting}")
    bench = spec["figure"].split(".")[0]
    source = bench_source(run.config, bench) if bench in run.config.benches or row not in run.not_run else "-"
    if row in run.not_run:
        summary, shown_unit = summarise(points, {}, not_run=run.not_run[row]), spec.get("unit", "")
    else:
        values, shown_unit = run.values(row)
        mine = {point: value for point, value in values.items() if setting is None or point[1] == setting}
        summary = summarise(points, mine, spec, scale=scale)
    limit = limit_text(spec)
    if locked is not None and limit != "-" and not same_limit(locked, row, spec):
        limit += ", own bound"
    return Line(first=first, second=second or conditions(run.config, points, setting is not None),
                summary=summary, unit=unit or shown_unit or "-", limit=limit,
                source=source, judged=scale is None,
                show_place=setting is not None, stretch=bool(spec.get("stretch")), worst=worst)


def same_limit(locked, row, spec):
    other = locked.rows.get(row)
    return other is not None and all(other.get(key) == spec.get(key) for key in ("min", "max"))


def log_line(run, bench, figure, like, first, second, unit, setting=None, not_run=None):
    """A line of a figure that a bench prints in its post.log, at the points of the row `like`."""
    points = [point for point in expected(run.config, like) if setting is None or point[1] == setting]
    if not_run is not None:
        summary = summarise(points, {}, not_run=not_run)
    else:
        data = {point: log_figure(run.folder_of(bench, point[0], point[1]) / "post.log", figure) for point in points}
        summary = summarise(points, data)
    return Line(first=first, second=second, summary=summary, unit=unit, limit="-",
                source=bench_source(run.config, bench), judged=False, show_place=setting is not None)


# ------------------------------------------------------------------------------------------
# noise estimate
# ------------------------------------------------------------------------------------------
def kt_c_difference(temperature_c):
    """rms of the read difference from the kT/C of the two hold capacitors (V)."""
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / CS)


def noise_gain(setting):
    """out over the amplifier's input noise at g: (Cdet + Cf + Cgg (Cdet + Cf + Cdec) / Cdec) / Cf."""
    cf = UNIT_CF * 2 ** setting
    return (C_DET + cf + C_GG * (C_DET + cf + C_DEC) / C_DEC) / cf


def spectrum(vn_1k, vn_10k):
    """Flicker coefficient A (V^2) and white floor W (V^2/Hz) of A/f + W through two densities."""
    low, high = vn_1k ** 2, vn_10k ** 2
    flicker = (low - high) / (1 / 1e3 - 1 / 1e4)
    white = high - flicker / 1e4
    if flicker < 0 or white <= 1e-3 * high:
        raise DatasheetError(f"{vn_1k:.3g} and {vn_10k:.3g} V/rtHz give no flicker-plus-white spectrum")
    return flicker, white


def cds_variance(flicker, white, tau, gap=SAMPLE_GAP):
    """Variance of the difference of two samples `gap` apart of A/f + W through a first-order
    loop of time constant tau (V^2, input-referred); the flicker term holds for tau << gap."""
    white_part = white * (1 - math.exp(-gap / tau)) / (2 * tau)
    flicker_part = 2 * flicker * (math.log(gap / tau) + EULER_GAMMA)
    return white_part + flicker_part


def noise_lines(run):
    """Lines of the noise estimate at each corner, from ctia_noise and ctia_loop's logs."""
    corners = list(run.config.corners)
    kt_c_points = [(corner, None, None) for corner in corners]
    kt_c = Line("hold capacitors, kT/C of two samples", "every setting",
                summarise(kt_c_points, {point: 1e6 * kt_c_difference(run.config.corners[point[0]])
                                        for point in kt_c_points}),
                "uV rms", "-", "calculation", judged=False, show_place=True)
    lines = [kt_c]
    missing = next((run.not_run[row] for row in ("ctia_noise", "ctia_pm") if row in run.not_run), None)
    source = f"estimate from {bench_source(run.config, 'ctia_noise')} noise and " \
             f"{bench_source(run.config, 'ctia_loop')} loop"
    # a corner whose row failed is left out, so the estimate shows as failed there
    noise, margin = ({}, {}) if missing else (run.values("ctia_noise")[0], run.values("ctia_pm")[0])
    amplifier = {}
    for corner in corners:
        if (corner, None, None) in noise:
            folder = run.folder_of("ctia_noise", corner, None)
            amplifier[corner] = spectrum(1e-9 * log_figure(folder / "run.log", "vn_1k_nv"),
                                         1e-9 * log_figure(folder / "run.log", "vn_10k_nv"))
    for setting in SETTINGS:
        points = [(corner, setting, None) for corner in corners]
        ctia, total, charge = {}, {}, {}
        for point in points:
            corner = point[0]
            if corner not in amplifier or point not in margin:
                continue
            loop = run.folder_of("ctia_loop", corner, setting) / "post.log"
            tau = 1e-9 * min(log_figure(loop, "tau_int_v08_ns"), log_figure(loop, "tau_int_v14_ns"))
            ctia[point] = noise_gain(setting) * math.sqrt(cds_variance(*amplifier[corner], tau))
            total[point] = math.hypot(ctia[point], kt_c_difference(run.config.corners[corner]))
            charge[point] = total[point] * UNIT_CF * 2 ** setting / ELECTRON
        name = setting_name(setting)
        for label, data, scale, unit in [("CTIA, after the difference", ctia, 1e6, "uV rms"),
                                         ("total at vout", total, 1e6, "uV rms"),
                                         ("total at the input", charge, 1.0, "e- rms")]:
            summary = summarise(points, {point: scale * value for point, value in data.items()}, not_run=missing)
            lines.append(Line(name, label, summary, unit, "-", source, judged=False, show_place=True))
    return lines


# ------------------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------------------
ELECTRICAL = [
    ("inl", "Integral nonlinearity"),
    ("inl_stretch", "Integral nonlinearity, stretch row"),
    ("slope_ratio", "Slope ratio, csel 0 over csel 3"),
    ("slope_ratio_mismatch", "Slope ratio over mismatch"),
    ("gain_tt", "Gain, read difference over charge / nominal Cf"),
    ("gain_corners", "Gain at the corners"),
    ("debias", "Detector debiasing over the ramp"),
    ("ctia_pm", "CTIA loop phase margin"),
    ("sh_pm", "Hold amplifier loop phase margin"),
    ("ctia_noise", "CTIA input noise density at 1 kHz, .noise estimate"),
    ("wake_time", "Wake-up, power-down release to reset release"),
    ("wake_settle", "First conversion after wake-up against the third"),
    ("startup", "Bias start-up at power-on"),
    ("active_current", "Analog supply current, active"),
    ("pd_current", "Analog supply current, power-down"),
    ("model_agree", "Model against transistors, end of ramp"),
]

SEQUENCER = [
    ("seq_bench", "Self-checking bench around the model, failed checks", "Icarus"),
    ("seq_reset", "Outputs unknown after reset", "Icarus"),
    ("seq_setup", "Worst setup slack", "slow and fast corners, 5% derate"),
    ("seq_hold", "Worst hold slack", "slow and fast corners, 5% derate"),
    ("seq_route", "Routing, design-rule and antenna violations", "routed"),
]


def labelled(label, row):
    return f"{label} ({row})"


def check_text(check):
    """A check's status and items, then its notes as sentences."""
    words = ", ".join([check["status"]] + [item["text"] for item in check["items"]])
    return ". ".join([words] + [note[0].upper() + note[1:] for note in check["notes"]]) + "."


def core_layout(core_folder):
    """The drawn core's area, wiring and checks from its run's report.json."""
    path = core_folder / "report.json"
    try:
        report = json.loads(path.read_text())
        figures, checks = report["figures"], report["checks"]
        rows = [
            ["area (bounding box)", f"{number(figures['ctia_core.area_um2'])} um2", "layout"],
            ["extracted wiring capacitance", f"{number(figures['ctia_core.wiring_fF'])} fF",
             "extraction, capacitance only"],
            ["DRC, the kit's deck", check_text(checks["drc"]), "layout"],
            ["LVS against the schematic", check_text(checks["lvs"]), "layout"],
            ["sign-off verdict of the core", report["verdict"], "signoff/ctia_core.toml"],
        ]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error.__class__.__name__}: {error})") from None
    return markdown(["quantity", "value", "source"], rows)


def tables(spec, core, records, core_folder, locked):
    per_setting = ("setting", "quantity")

    def for_settings(items):
        lines = []
        for setting in SETTINGS:
            for run, row, label, *rest in items:
                scale, unit = rest if rest else (None, None)
                lines.append(row_line(run, row, setting_name(setting), label, setting,
                                      scale=scale, unit=unit, locked=locked))
        return min_typ_max(*per_setting, lines)

    def to_charge(value, point):
        return value / 100 * FULL_SCALE * UNIT_CF * 2 ** point[1] * 1e15

    levels_not_run = spec.not_run.get("inl")
    return {
        "electrical": lambda: min_typ_max("parameter", "conditions",
                                          [row_line(spec, row, labelled(label, row)) for row, label in ELECTRICAL]),
        "sequencer": lambda: min_typ_max("parameter", "conditions",
                                         [row_line(spec, row, labelled(label, row), second, worst=True)
                                          for row, label, second in SEQUENCER]),
        "transfer": lambda: for_settings([(spec, "inl", "ramp INL, transistors"),
                                          (records, "transfer_inl", "transfer curve INL, 0 to 100% FS"),
                                          (records, "over_range", "read at 120% of full-scale input")]),
        "gain": lambda: for_settings([(spec, "gain_corners", "gain, full-scale conversion"),
                                      (records, "transfer_gain", "gain, slope of the transfer curve"),
                                      (records, "burst_spread", "gain spread over a burst of 100")]),
        "dark": lambda: for_settings([(records, "dark", "pedestal"),
                                      (records, "dark", "pedestal as input charge", to_charge, "fC")]),
        "levels": lambda: min_typ_max("read", "conditions", [
            log_line(spec, "channel", "reset_level_v", "inl", "reset read", "csel 0 to 3, every corner", "V",
                     not_run=levels_not_run),
            log_line(spec, "channel", "end_level_v", "inl", "end read, full-scale input", "csel 0 to 3, every corner",
                     "V", not_run=levels_not_run)]),
        "noise": lambda: min_typ_max(*per_setting, noise_lines(spec)),
        "core_layout": lambda: core_layout(core_folder),
        "core_loop": lambda: for_settings([(core, "ctia_pm", "CTIA loop phase margin")]),
        "model": lambda: for_settings([(spec, "model_agree", "end-of-ramp read difference, model - transistors")]),
    }


# ------------------------------------------------------------------------------------------
# template
# ------------------------------------------------------------------------------------------
def fill(template, makers, names):
    def replace(match):
        key = match.group(1)
        if key.startswith("table:"):
            maker = makers.get(key[6:])
            if maker is None:
                raise DatasheetError(f"the template asks for an unknown table {key[6:]}")
            return maker()
        if key in names:
            return names[key]
        raise DatasheetError(f"the template has an unknown placeholder {{{{{key}}}}}")

    text = re.sub(r"\{\{([\w:]+)\}\}", replace, template)
    if "{{" in text or "}}" in text:
        raise DatasheetError("the template holds a placeholder that can't be read")
    return text


def parse_not_run(items, configs):
    reasons = {}
    known = set().union(*(config.rows for config in configs))
    for item in items:
        row, _, reason = item.partition("=")
        if not reason.strip() or row not in known:
            raise DatasheetError(f"--not-run {item!r}: give ROW=REASON with a row of the configurations")
        reasons[row] = reason.strip()
    return reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fills the datasheet's tables from sign-off results.")
    parser.add_argument("spec", nargs="?", default="build/signoff/dhow_ramp/spec", type=Path,
                        help="the channel configuration's spec folder")
    parser.add_argument("--core", default="build/signoff/ctia_core", type=Path, help="the drawn core's run folder")
    parser.add_argument("--records", default="build/records/spec", type=Path, help="the records' spec folder")
    parser.add_argument("--run", required=True, help="name of the run that made the spec and core folders")
    parser.add_argument("--records-run", help="name of the records' run (default: --run)")
    parser.add_argument("--not-run", action="append", default=[], metavar="ROW=REASON")
    parser.add_argument("--template", default=ROOT / "doc/datasheet.md.in", type=Path)
    parser.add_argument("--output", default=ROOT / "doc/datasheet.md", type=Path)
    arguments = parser.parse_args(argv)

    try:
        channel, drawn, long = (load_config(name) for name in (CHANNEL_CONFIG, CORE_CONFIG, RECORDS_CONFIG))
        locked = load_config(LOCKED_LIMITS)
        not_run = parse_not_run(arguments.not_run, [channel, drawn, long])
        spec = Run(channel, arguments.spec, {row: why for row, why in not_run.items() if row in channel.rows})
        core = Run(drawn, arguments.core / "spec", {row: why for row, why in not_run.items() if row in drawn.rows})
        records = Run(long, arguments.records, {row: why for row, why in not_run.items() if row in long.rows})
        try:
            template = arguments.template.read_text()
        except OSError as error:
            raise DatasheetError(f"{arguments.template}: {error}") from None
        text = fill(template, tables(spec, core, records, arguments.core, locked),
                    {"run": arguments.run, "records_run": arguments.records_run or arguments.run})
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
