# ------------------------------------------------------------------------------------------
# detector.py : largest detector capacitance for 1% FS INL
# ------------------------------------------------------------------------------------------
"""Reads the detector record (sweeps/detector.toml): INL, gain and input noise at each corner,
setting and detector capacitance, from spec/values.csv and, for a row that failed somewhere and
so is left out of values.csv, from the run logs. For each setting and corner it gives the largest
detector that keeps INL within the specification's 1% FS, writes the tables as markdown and CSV
and plots INL against the detector capacitance.

The feedback factor is Cf over the total capacitance on din, so the loop's lag and finite-gain
error grow linearly with that total, which is the detector plus a fixed part for each setting.
INL is therefore taken as linear in the detector capacitance between two measured points, and
the limit is found on the segment where INL first crosses it. Past the largest or below the
smallest measured detector the nearest segment is extended, and the result is marked as an
extrapolation.

    python3 meas/detector.py SPEC_FOLDER PLOT TABLE --run "NAME OF THE RUN"

TABLE is a markdown file; a CSV of the same figures is written beside it."""

import argparse
import csv
import dataclasses
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import values as values_file  # noqa: E402
from meas.wavefile import MeasureError  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]
SETTINGS = [0, 1, 2, 3]
DETECTORS = [2.0, 10.0, 50.0]     # pF, the record's detector capacitances
UNIT_CF = 0.25                    # pF, csel 0
INL_LIMIT = 1.0                   # % FS, the specification's
PHOTO_READ = 1.2 * 97 / 100       # V, photocurrent charge over nominal Cf: full scale in 10 us, 97 clocks of 100 ns at tint 0
PREFIX = {"f": 1e-3, "p": 1.0, "n": 1e3}    # to pF

# row of the record: (bench, figure)
ROWS = {
    "inl_cdet": ("channel", "inl_pct"),
    "gain_cdet": ("channel", "gain"),
    "noise_cdet": ("detector_noise", "in_1k_fa"),
}
FAILED = re.compile(r"aborted|error|too small|singular", re.IGNORECASE)
FIGURE = re.compile(r"^\w+ = \S+\s*$", re.MULTILINE)


# ------------------------------------------------------------------------------------------
# reading the record
# ------------------------------------------------------------------------------------------
def capacitance_pf(text):
    """A detector capacitance as signoff writes it ('50p', '2e-12') in pF."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpn]?)", text.strip().lower())
    if not match:
        raise MeasureError(f"can't read the detector capacitance {text!r}")
    value = float(match.group(1))
    value = value * PREFIX[match.group(2)] if match.group(2) else value * 1e12
    if not 0 < value < 1e6:
        raise MeasureError(f"detector capacitance {text!r} is out of range")
    return value


def point_of(corner, settings):
    """(corner, csel, cdet in pF) from a corner and {name: text} of the at-values."""
    if corner not in CORNERS:
        raise MeasureError(f"{corner!r} is no corner of {', '.join(CORNERS)}")
    if set(settings) != {"csel", "cdet"}:
        raise MeasureError(f"at-values {sorted(settings)} are not csel and cdet")
    try:
        csel = float(settings["csel"])
    except ValueError:
        raise MeasureError(f"csel {settings['csel']!r} is not a number") from None
    if csel not in SETTINGS:
        raise MeasureError(f"csel {settings['csel']!r} is no setting")
    cdet = capacitance_pf(settings["cdet"])
    if not any(math.isclose(cdet, known) for known in DETECTORS):
        raise MeasureError(f"detector {settings['cdet']!r} is not one of the record's")
    return corner, int(csel), next(known for known in DETECTORS if math.isclose(cdet, known))


def parse_where(text):
    """A values.csv `where`, such as 'tt cdet=50p csel=0.0'."""
    words = text.split()
    if not words:
        raise MeasureError("empty where")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not value or name in settings:
            raise MeasureError(f"can't read {text!r}")
        settings[name] = value
    return point_of(words[0], settings)


def parse_folder(name):
    """A run folder's name, such as 'ss_cold_cdet_50p_csel_0.0'."""
    match = re.fullmatch(r"(.+?)_cdet_([^_]+)_csel_([^_]+)", name)
    if not match:
        raise MeasureError(f"run folder {name!r} names no corner, cdet and csel")
    return point_of(match.group(1), {"cdet": match.group(2), "csel": match.group(3)})


def read_values(path):
    """{row: {point: value}} of the record's rows in values.csv; any unreadable line fails."""
    values = {}
    try:
        for place, row, where, text, _ in values_file.lines(path):
            if row not in ROWS:
                continue
            try:
                point = parse_where(where)
                value = float(text)
            except (MeasureError, ValueError) as error:
                raise MeasureError(f"{place}: {error}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{place}: value {text!r} is not finite")
            if point in values.setdefault(row, {}):
                raise MeasureError(f"{place}: {row} at {where} a second time")
            values[row][point] = value
    except values_file.ValuesError as error:
        raise MeasureError(str(error)) from None
    return values


def run_figure(folder, name):
    """A figure from a run folder's logs, or None where the simulation failed or the post could
    not measure it (a post that printed no figure at all). A run that did neither and still
    printed no such figure is an error."""
    run_log = folder / "run.log"
    if not run_log.is_file():
        raise MeasureError(f"{folder}: no run.log")
    failed = any(FAILED.search(line) and not line.lower().startswith("warning")
                 for line in run_log.read_text(errors="replace").splitlines())
    post_log = folder / "post.log"
    if post_log.is_file() and not FIGURE.search(post_log.read_text(errors="replace")):
        failed = True
    for path in (post_log, run_log):
        if not path.is_file():
            continue
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(errors="replace"), re.MULTILINE)
        if found and not failed:
            try:
                value = float(found[-1])
            except ValueError:
                raise MeasureError(f"{path}: {name} = {found[-1]!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {name} is not finite")
            return value
    if failed:
        return None
    raise MeasureError(f"{folder}: the run printed no {name}")


def logged(spec_folder, bench, name):
    """{point: value or None} from every run folder of a bench."""
    folder = Path(spec_folder) / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no runs of {bench}")
    found = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        found[parse_folder(run.name)] = run_figure(run, name)
    return found


def read_record(spec_folder):
    """{row: {point: value or None}} at every corner, setting and detector; None is a run that
    failed. A point with neither a value nor a run fails."""
    values = read_values(Path(spec_folder) / "values.csv")
    record = {}
    for row, (bench, name) in ROWS.items():
        found = values.get(row)
        if found is None or len(found) < len(CORNERS) * len(SETTINGS) * len(DETECTORS):
            found = {**logged(spec_folder, bench, name), **(found or {})}
        for corner in CORNERS:
            for setting in SETTINGS:
                for detector in DETECTORS:
                    if (corner, setting, detector) not in found:
                        raise MeasureError(f"{spec_folder}: no {row} at {corner}, csel {setting}, {detector:g} pF")
        record[row] = found
    record["gain_photo"] = photo_gain(spec_folder)
    return record


def photo_gain(spec_folder):
    """{point: gain or None}: the read difference over the photocurrent's charge / nominal Cf.
    The gain row divides by the charge that reaches din, so it leaves out what the detector's own
    capacitance takes as din moves; this figure counts it."""
    reset = logged(spec_folder, "channel", "reset_level_v")
    end = logged(spec_folder, "channel", "end_level_v")
    gains = {}
    for corner in CORNERS:
        for setting in SETTINGS:
            for detector in DETECTORS:
                point = (corner, setting, detector)
                if point not in reset or point not in end:
                    raise MeasureError(f"{spec_folder}: no channel run at {corner}, csel {setting}, {detector:g} pF")
                if reset[point] is None or end[point] is None:
                    gains[point] = None
                else:
                    gains[point] = (reset[point] - end[point]) / PHOTO_READ
    return gains


# ------------------------------------------------------------------------------------------
# largest detector
# ------------------------------------------------------------------------------------------
@dataclasses.dataclass
class Largest:
    capacitance: float    # pF; 0 where no detector keeps INL within the limit
    how: str              # "interpolated", "extrapolated above N pF", "extrapolated below N pF",
                          # "none", "not bounded" (INL does not grow with the detector)


def largest_detector(points, limit=INL_LIMIT):
    """Largest detector capacitance (pF) with INL at most limit, from (capacitance, INL) pairs:
    the first crossing of the limit going up from the smallest detector, on the straight line
    through the two measured points that bracket it, or through the nearest two."""
    points = sorted((float(capacitance), float(inl)) for capacitance, inl in points)
    if len(points) < 2 or len({capacitance for capacitance, _ in points}) != len(points):
        raise MeasureError(f"need INL at two or more distinct detectors, have {points}")
    if not all(math.isfinite(value) for point in points for value in point) or points[0][0] < 0:
        raise MeasureError(f"unusable INL points {points}")

    def crossing(first, second):
        (c1, inl1), (c2, inl2) = first, second
        return c1 + (limit - inl1) * (c2 - c1) / (inl2 - inl1)

    if points[0][1] > limit:
        (c1, inl1), (c2, inl2) = points[0], points[1]
        if inl2 >= inl1:
            below = crossing(points[0], points[1]) if inl2 > inl1 else -1.0
            if below > 0:
                return Largest(below, f"extrapolated below {c1:g} pF")
        return Largest(0.0, "none")
    for index in range(1, len(points)):
        if points[index][1] > limit:
            return Largest(crossing(points[index - 1], points[index]), "interpolated")
    (c1, inl1), (c2, inl2) = points[-2], points[-1]
    if inl2 <= inl1:
        return Largest(math.inf, "not bounded")
    return Largest(crossing(points[-2], points[-1]), f"extrapolated above {c2:g} pF")


def largest_table(record):
    """{(corner, setting): Largest or None}; None where a failed run leaves fewer than two points."""
    result = {}
    for corner in CORNERS:
        for setting in SETTINGS:
            points = [(detector, record["inl_cdet"][(corner, setting, detector)]) for detector in DETECTORS]
            known = [(detector, inl) for detector, inl in points if inl is not None]
            if len(known) < len(points):
                failed = [detector for detector, inl in points if inl is None]
                # a failed run above the crossing does not move it; below it, nothing is known
                if len(known) < 2 or any(detector < max(c for c, _ in known) for detector in failed):
                    result[(corner, setting)] = None
                    continue
                largest = largest_detector(known)
                if largest.how.startswith("extrapolated above"):
                    result[(corner, setting)] = None
                    continue
                result[(corner, setting)] = largest
                continue
            result[(corner, setting)] = largest_detector(points)
    return result


def every_corner(largest, setting):
    """The smallest of the corners' largest detectors at a setting, or None if one is unknown."""
    found = [largest[(corner, setting)] for corner in CORNERS]
    if any(item is None for item in found):
        return None
    return min(found, key=lambda item: item.capacitance)


# ------------------------------------------------------------------------------------------
# tables and plot
# ------------------------------------------------------------------------------------------
def setting_name(setting):
    return f"csel {setting} ({UNIT_CF * 2 ** setting:g} pF)"


def cell(value, digits=3, limit=None):
    if value is None:
        return "run failed"
    text = f"{value:.{digits}g}"
    return f"{text}*" if limit is not None and value > limit else text


def largest_text(item):
    if item is None:
        return "unknown (run failed)"
    if item.how == "none":
        return "none"
    if item.how == "not bounded":
        return f"above {DETECTORS[-1]:g} pF, not bounded"
    text = f"{item.capacitance:.3g} pF"
    return text if item.how == "interpolated" else f"{text} ({item.how})"


def markdown(header, rows):
    widths = [max(len(str(line[index])) for line in [header, *rows]) for index in range(len(header))]
    lines = ["| " + " | ".join(str(text).ljust(width) for text, width in zip(line, widths)) + " |"
             for line in [header, *rows]]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def tables(record, largest, run):
    by_corner = " / ".join(CORNERS)
    figures = []
    for setting in SETTINGS:
        for detector in DETECTORS:
            figures.append([setting_name(setting), f"{detector:g} pF"] + [
                " / ".join(cell(record[row][(corner, setting, detector)], limit=limit) for corner in CORNERS)
                for row, limit in (("inl_cdet", INL_LIMIT), ("gain_cdet", None), ("gain_photo", None),
                                   ("noise_cdet", None))])
    limits = [[setting_name(setting)] + [largest_text(largest[(corner, setting)]) for corner in CORNERS]
              + [largest_text(every_corner(largest, setting))] for setting in SETTINGS]
    return "\n".join([
        f"The detector record below comes from the {run} of sweeps/detector.toml: the whole channel "
        "with the CTIA core extracted for INL and gain, and .noise on the CTIA's schematic for the "
        f"input noise. Each cell gives ss_cold / tt / ff_hot; INL above the specification's "
        f"{INL_LIMIT:g}% FS is marked *. The gain is the read difference over the charge that reaches "
        "din divided by the nominal Cf, as the gain rows take it; the gain against the photocurrent "
        "divides by the photocurrent's charge instead, so it also counts the charge that the "
        "detector's own capacitance takes as din moves. The input noise is referred to the "
        "photocurrent, from .noise on the CTIA's schematic in its integrating state.",
        "",
        markdown(["setting", "detector", f"INL (% FS), {by_corner}", f"gain, {by_corner}",
                  f"gain against the photocurrent, {by_corner}",
                  f"input noise at 1 kHz (fA/rtHz), {by_corner}"], figures),
        "",
        "The largest detector that keeps INL within 1% FS is found on a straight line through the two "
        "measured detectors around the crossing, since the feedback factor falls as the total "
        "capacitance on din grows and the loop's lag and gain error grow with it. Past the largest "
        "or below the smallest measured detector the line is extended, and the figure is marked as "
        "an extrapolation.",
        "",
        markdown(["setting"] + CORNERS + ["every corner"], limits),
        "",
    ])


def write_csv(path, record, largest):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "csel", "cdet_pf", "inl_pct", "gain", "gain_photo", "noise_fa_rthz",
                         "largest_cdet_pf", "largest_how"])
        for corner in CORNERS:
            for setting in SETTINGS:
                item = largest[(corner, setting)]
                for detector in DETECTORS:
                    figures = [record[row][(corner, setting, detector)] for row in ("inl_cdet", "gain_cdet", "gain_photo", "noise_cdet")]
                    writer.writerow([corner, setting, f"{detector:g}"]
                                    + ["" if value is None else f"{value:.6g}" for value in figures]
                                    + (["", "run failed"] if item is None else [f"{item.capacitance:.4g}", item.how]))


def plot(record, target, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    markers = {"ss_cold": "v", "ff_hot": "^"}
    for setting in SETTINGS:
        line = [(detector, record["inl_cdet"][("tt", setting, detector)]) for detector in DETECTORS]
        line = [(detector, inl) for detector, inl in line if inl is not None]
        drawn = axis.plot([d for d, _ in line], [inl for _, inl in line], marker="o", label=f"{setting_name(setting)}, tt")
        for corner, marker in markers.items():
            others = [(detector, record["inl_cdet"][(corner, setting, detector)]) for detector in DETECTORS]
            others = [(detector, inl) for detector, inl in others if inl is not None]
            axis.scatter([d for d, _ in others], [inl for _, inl in others], marker=marker, s=22,
                         color=drawn[0].get_color())
    for corner, marker in markers.items():
        axis.scatter([], [], marker=marker, s=22, color="grey", label=corner)
    axis.axhline(INL_LIMIT, color="grey", lw=0.8, ls="--", label="specification, 1% FS")
    axis.set_xticks(DETECTORS)
    axis.set_xlim(0, DETECTORS[-1] * 1.05)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("detector capacitance (pF)")
    axis.set_ylabel("INL (% FS)")
    axis.set_title(f"Channel INL against detector capacitance, extracted CTIA core\n(sweeps/detector.toml, {run})",
                   fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest detector for 1% FS INL, its table and plot")
    parser.add_argument("spec", type=Path, help="the detector record's spec folder")
    parser.add_argument("plot", type=Path, help="the PNG to write")
    parser.add_argument("table", type=Path, help="the markdown table to write; a CSV goes beside it")
    parser.add_argument("--run", required=True, help="the run's name, for the table and the title")
    arguments = parser.parse_args(argv)
    try:
        record = read_record(arguments.spec)
        largest = largest_table(record)
    except MeasureError as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    arguments.table.parent.mkdir(parents=True, exist_ok=True)
    arguments.table.write_text(tables(record, largest, arguments.run))
    write_csv(arguments.table.with_suffix(".csv"), record, largest)
    plot(record, arguments.plot, arguments.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
