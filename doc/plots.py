#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import math
import os
import re
import sys
import tomllib

import numpy

try:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure
    from matplotlib.patches import Rectangle
except ImportError:
    matplotlib = None

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import butterfly  # noqa: E402

DEFAULT_RUN = os.path.join(ROOT, "build", "signoff", "badlane")
DEFAULT_CONFIG = os.path.join(ROOT, "signoff", "badlane.toml")
PLOTS = ("corners", "butterfly", "distributions")
FILES = {"corners": "plot_corners.png", "butterfly": "plot_butterfly.png",
         "distributions": "plot_distributions.png"}
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(\w+)(?: sample (\d+))?")
SAMPLE_FOLDER = re.compile(r"(\w+?)_sample_(\d+)")
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
LOGS = ("run.log", "post.log", "command.log")

# The lobes are printed to 0.01 mV, so a larger difference means the curves are not that run's.
SNM_TOLERANCE_MV = 0.01

WIDTH_IN = 6.0
HEIGHT_IN = 4.0
DPI = 100
STYLE = {
    "font.family": "DejaVu Sans",
    "font.size": 8,
    "axes.titlesize": 9,
    "axes.labelsize": 8,
    "legend.fontsize": 7,
    "xtick.labelsize": 8,
    "ytick.labelsize": 8,
    "axes.grid": True,
    "grid.color": "0.88",
    "grid.linewidth": 0.6,
    "lines.linewidth": 1.2,
    "lines.markersize": 4,
}
LIMIT_COLOR = "tab:red"


class PlotError(Exception):
    pass


class Config:
    """Corners and rows of a sign-off configuration and the files it includes."""

    def __init__(self, path):
        self.path = path
        self.corners = []
        self.rows = {}
        for table in self.tables(path, []):
            self.corners += [corner["name"] for corner in table.get("corner", [])]
            for row in table.get("spec", []):
                self.rows[row["name"]] = row
        if not self.corners:
            raise PlotError(f"{path}: no corners")

    def tables(self, path, seen):
        if path in seen:
            raise PlotError(f"{path}: included twice")
        seen.append(path)
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except OSError as error:
            raise PlotError(f"{path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{path}: {error}") from None
        includes = table.get("include", [])
        if isinstance(includes, str):
            includes = [includes]
        found = [table]
        for include in includes:
            found += self.tables(os.path.join(ROOT, include), seen)
        return found

    def per_run_rows(self, figure):
        """Rows of a figure that keep one value a run, each sample included."""
        return {name for name, row in self.rows.items()
                if row.get("figure") == figure and "statistic" not in row}

    def limit(self, figure, corner, bound):
        """Tightest min or max of the rows that judge a figure at one corner."""
        found = []
        for row in self.rows.values():
            if row.get("figure") != figure or row.get("stretch") or bound not in row:
                continue
            if "statistic" in row or corner not in row.get("corners", self.corners):
                continue
            found.append(float(row[bound]))
        if not found:
            raise PlotError(f"{self.path}: no row sets a {bound} for {figure} at {corner}")
        return min(found) if bound == "max" else max(found)


class Run:
    """Out folder of a signoff run or signoff sim."""

    def __init__(self, path):
        self.path = path
        self.spec = os.path.join(path, "spec")
        if not os.path.isdir(self.spec):
            raise PlotError(f"{path}: no spec folder, so no sign-off run is there")
        self.kind = "signoff run" if os.path.isfile(os.path.join(path, "report.json")) else "signoff sim"
        self.records = None

    def values(self):
        if self.records is None:
            self.records = read_values(os.path.join(self.spec, "values.csv"))
        return self.records

    def has_bench(self, bench):
        return os.path.isdir(os.path.join(self.spec, bench))


def read_values(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != HEADER:
        raise PlotError(f"{path}: the header is not {','.join(HEADER)}")

    # parse every value, so that a garbled line fails whichever figure it holds
    records = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise PlotError(f"{path}: line {number} has {len(line)} fields, not {len(HEADER)}")
        record = dict(zip(HEADER, line))
        record["line"] = number
        record["value"] = number_from(line[2], f"{path}: line {number}")
        records.append(record)
    return records


def number_from(text, place):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{place}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{place}: '{text}' is not a finite number")
    return value


def parse_where(where, corners, place):
    match = WHERE.fullmatch(where)
    if not match or match.group(1) not in corners:
        raise PlotError(f"{place}: '{where}' names no corner of the configuration")
    return match.group(1), int(match.group(2)) if match.group(2) else None


def row_values(run, config, figure, unit):
    """A figure's values from values.csv by (corner, sample), sample None for the nominal run."""
    path = os.path.join(run.spec, "values.csv")
    rows = config.per_run_rows(figure)
    found = {}
    for record in run.values():
        place = f"{path}: line {record['line']}"
        if record["row"] not in config.rows:
            raise PlotError(f"{place}: row {record['row']} is not in {config.path}, "
                            "so the run and the configuration differ")
        if record["row"] not in rows:
            continue
        if record["unit"] != unit:
            raise PlotError(f"{place}: {figure} in '{record['unit']}', not {unit}")
        key = parse_where(record["where"], config.corners, place)

        # require rows that share a figure to agree, because they come from the same runs
        if key in found and not math.isclose(found[key], record["value"], rel_tol=1e-9):
            raise PlotError(f"{place}: {figure} at {record['where']} is both {found[key]:g} "
                            f"and {record['value']:g}")
        found[key] = record["value"]
    if not found:
        raise PlotError(f"{path}: no value of {figure}")
    return found


def logged_figure(folder, name):
    """A figure printed as 'name = number' in the logs of one run folder."""
    logs = [os.path.join(folder, log) for log in LOGS if os.path.isfile(os.path.join(folder, log))]
    if not logs:
        raise PlotError(f"{folder}: no log ({', '.join(LOGS)})")
    values = []
    for log in logs:
        with open(log, errors="replace") as handle:
            for line in handle:
                match = FIGURE_LINE.fullmatch(line.rstrip("\n"))
                if match and match.group(1) == name:
                    values.append(number_from(match.group(2), f"{log}: {name}"))
    if not values:
        raise PlotError(f"{folder}: the run printed no {name}")
    if len(set(values)) > 1:
        raise PlotError(f"{folder}: the run printed {name} {len(values)} times, differently")
    return values[0]


def logged_values(run, config, bench, name, sampled):
    """A figure from each run folder of a bench by (corner, sample)."""
    folder = os.path.join(run.spec, bench)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: missing, so the run has no {bench} bench")
    found = {}
    for entry in sorted(os.listdir(folder)):
        match = SAMPLE_FOLDER.fullmatch(entry)
        if sampled and match and match.group(1) in config.corners:
            key = (match.group(1), int(match.group(2)))
        elif not sampled and entry in config.corners:
            key = (entry, None)
        else:
            continue
        found[key] = logged_figure(os.path.join(folder, entry), name)
    if not found and sampled:
        raise PlotError(f"{folder}: no sampled run")
    if not found:
        raise PlotError(f"{folder}: no nominal run, which only a row of {bench} without samples makes")
    return found


def nominal(values, corners, figure):
    missing = [corner for corner in corners if (corner, None) not in values]
    if missing:
        raise PlotError(f"{figure}: no nominal value at {', '.join(missing)}")
    return [values[(corner, None)] for corner in corners]


def sampled(values, corners, figure):
    """Samples 1 to N at every corner, the same N at each."""
    by_corner = []
    for corner in corners:
        samples = sorted(sample for where, sample in values if where == corner and sample is not None)
        if not samples:
            raise PlotError(f"{figure}: no samples at {corner}")
        missing = sorted(set(range(1, samples[-1] + 1)) - set(samples))
        if missing:
            raise PlotError(f"{figure}: sample {', '.join(map(str, missing))} missing at {corner}")
        by_corner.append([values[(corner, sample)] for sample in samples])
    counts = {len(samples) for samples in by_corner}
    if len(counts) != 1 or min(counts) < 2:
        counts_text = ", ".join(f"{corner} {len(samples)}" for corner, samples in zip(corners, by_corner))
        raise PlotError(f"{figure}: unequal or too few samples ({counts_text})")
    return by_corner


def weakest_corner(snm_by_corner, corners):
    """Corner with the smallest value, the earlier corner on a tie."""
    return min(corners, key=lambda corner: (snm_by_corner[corner], corners.index(corner)))


def lobe_squares(curve_q, curve_qb):
    """Lower left corner and side in V of each lobe's largest square, low lobe first."""
    low, high = butterfly.lobes(curve_q, curve_qb)

    # rotate onto c = q - qb as the lobe search does
    q_a, qb_a = curve_q
    c_a = q_a - qb_a
    q_b, qb_b = curve_qb
    c_b = (q_b - qb_b)[::-1]
    q_b = q_b[::-1]
    c = numpy.union1d(c_a, c_b)
    c = c[(c >= max(c_a[0], c_b[0])) & (c <= min(c_a[-1], c_b[-1]))]
    q_on_a = numpy.interp(c, c_a, q_a)
    q_on_b = numpy.interp(c, c_b, q_b)
    gap = q_on_a - q_on_b

    # place each square on its widest diagonal
    squares = []
    for side, index, left in ((low, numpy.argmax(gap), q_on_b), (high, numpy.argmax(-gap), q_on_a)):
        if not math.isclose(abs(gap[index]), side, rel_tol=1e-9, abs_tol=1e-12):
            raise PlotError(f"a lobe square of {side * 1e3:.2f} mV could not be placed")
        squares.append((left[index], left[index] - c[index], side))
    return squares


def corners_data(run, config):
    corners = config.corners
    data = {
        "access": nominal(row_values(run, config, "checkerboard.access_ns", "ns"), corners,
                          "checkerboard.access_ns"),
        "split": nominal(row_values(run, config, "checkerboard.split_mv", "mV"), corners,
                         "checkerboard.split_mv"),
        "access_limit": [config.limit("checkerboard.access_ns", corner, "max") for corner in corners],
        "split_limit": [config.limit("checkerboard.split_mv", corner, "min") for corner in corners],
        "model": None,
    }
    if run.has_bench("model"):
        data["model"] = nominal(logged_values(run, config, "model", "access_ns", sampled=False),
                                corners, "model.access_ns")
    return data


def butterfly_data(run, config):
    corners = config.corners
    snm = dict(zip(corners, nominal(logged_values(run, config, "read_snm", "snm_mv", sampled=False),
                                    corners, "read_snm.snm_mv")))
    corner = weakest_corner(snm, corners)
    folder = os.path.join(run.spec, "read_snm", corner)
    try:
        curve_q = butterfly.read_curve(os.path.join(folder, butterfly.Q_FILE), "q")
        curve_qb = butterfly.read_curve(os.path.join(folder, butterfly.QB_FILE), "qb")
        squares = lobe_squares(curve_q, curve_qb)
    except butterfly.ButterflyError as error:
        raise PlotError(f"butterfly at {corner}: {error}") from None
    smallest_mv = min(side for _, _, side in squares) * 1e3
    if abs(smallest_mv - snm[corner]) > SNM_TOLERANCE_MV:
        raise PlotError(f"{folder}: the curves give {smallest_mv:.2f} mV, the run printed "
                        f"{snm[corner]:.2f} mV")
    return {"corner": corner, "snm": snm, "curve_q": curve_q, "curve_qb": curve_qb, "squares": squares}


def distributions_data(run, config):
    corners = config.corners
    return {
        "split": sampled(row_values(run, config, "bitline_split.split_mv", "mV"), corners,
                         "bitline_split.split_mv"),
        "offset": sampled(logged_values(run, config, "sense_offset", "offset_mv", sampled=True),
                          corners, "sense_offset.offset_mv"),
        "split_limit": [config.limit("bitline_split.split_mv", corner, "min") for corner in corners],
    }


def new_figure(caption):
    figure = Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    figure.text(0.01, 0.015, caption, fontsize=6.5, color="0.35")
    return figure


def save(figure, path):
    # write beside the target and rename, so that a failed save leaves no half-written PNG
    partial = path + ".partial"
    figure.savefig(partial, format="png", dpi=DPI, metadata={"Software": None})
    os.replace(partial, path)


def draw_limits(axes, limits, label):
    for index, limit in enumerate(limits):
        axes.hlines(limit, index - 0.35, index + 0.35, colors=LIMIT_COLOR, linestyles="--",
                    label=label if index == 0 else None)


def draw_corners(data, corners, caption, path):
    figure = new_figure(caption)
    access_axes, split_axes = figure.subplots(1, 2)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.9, bottom=0.19, wspace=0.3)
    positions = numpy.arange(len(corners))

    # draw the read access
    access_axes.plot(positions, data["access"], "o-", color="tab:blue", label="checkerboard")
    if data["model"] is not None:
        access_axes.plot(positions, data["model"], "s--", color="tab:green", label="model")
    draw_limits(access_axes, data["access_limit"], "limit")
    for position, value in zip(positions, data["access"]):
        access_axes.annotate(f"{value:.2f}", (position, value), textcoords="offset points",
                             xytext=(0, 6), ha="center", fontsize=7)
    access_axes.set_ylim(0, max(data["access_limit"] + data["access"]) * 1.15)
    access_axes.set_ylabel("clock to Q (ns)")
    access_axes.set_title("Read access")

    # draw the smallest split
    split_axes.plot(positions, data["split"], "o-", color="tab:blue", label="checkerboard")
    draw_limits(split_axes, data["split_limit"], "limit")
    for position, value in zip(positions, data["split"]):
        split_axes.annotate(f"{value:.0f}", (position, value), textcoords="offset points",
                            xytext=(0, 6), ha="center", fontsize=7)
    split_axes.set_ylim(0, max(data["split_limit"] + data["split"]) * 1.2)
    split_axes.set_ylabel("bitline split at SAE (mV)")
    split_axes.set_title("Smallest bitline split")

    for axes in (access_axes, split_axes):
        axes.set_xticks(positions, corners)
        axes.set_xlim(-0.6, len(corners) - 0.4)
        axes.legend(loc="lower right")
    save(figure, path)


def draw_butterfly(data, corners, caption, path):
    figure = new_figure(caption)
    axes = figure.add_axes([0.08, 0.13, 0.5, 0.75])
    q_forced, qb_forced = data["curve_q"], data["curve_qb"]
    supply = max(q_forced[0].max(), qb_forced[1].max())

    # draw both transfer curves in one plane
    axes.plot(q_forced[0], q_forced[1], color="tab:blue", label="QB with Q forced")
    axes.plot(qb_forced[0], qb_forced[1], color="tab:orange", label="Q with QB forced")

    # mark each lobe's largest square and its side
    for (left, bottom, side), state in zip(data["squares"], ("Q low", "Q high")):
        axes.add_patch(Rectangle((left, bottom), side, side, fill=False, edgecolor="0.2", linewidth=1))
        axes.text(left + side / 2, bottom + side / 2, f"{side * 1e3:.1f} mV", ha="center",
                  va="center", fontsize=7)
        axes.annotate(state, (left + side / 2, bottom + side), textcoords="offset points",
                      xytext=(0, 3), ha="center", fontsize=7, color="0.3")

    axes.set_xlim(0, supply)
    axes.set_ylim(0, supply)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Read butterfly at {data['corner']}, nominal")
    axes.legend(loc="upper right", bbox_to_anchor=(1.75, 1.0))

    # list the nominal read SNM of every corner
    lines = ["Nominal read SNM (mV)"]
    lines += [f"{corner}  {data['snm'][corner]:.1f}" + ("  plotted" if corner == data["corner"] else "")
              for corner in corners]
    figure.text(0.64, 0.55, "\n".join(lines), fontsize=7, va="top", family="DejaVu Sans Mono")
    save(figure, path)


def draw_distributions(data, corners, caption, path):
    figure = new_figure(caption)
    split_axes, offset_axes = figure.subplots(1, 2)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.9, bottom=0.19, wspace=0.3)
    count = len(data["split"][0])
    spread = numpy.linspace(-0.25, 0.25, count)

    # draw the split samples against the limit
    for index, values in enumerate(data["split"]):
        split_axes.plot(index + spread, values, "o", color="tab:blue", markersize=2.5, alpha=0.8,
                        label="sample" if index == 0 else None)
        split_axes.hlines(min(values), index - 0.3, index + 0.3, colors="0.2", linewidth=1,
                          label="least" if index == 0 else None)
    draw_limits(split_axes, data["split_limit"], "limit")
    highest = max(max(values) for values in data["split"])
    split_axes.set_ylim(0, max(highest, max(data["split_limit"])) * 1.15)
    split_axes.set_ylabel("bitline split at SAE (mV)")
    split_axes.set_title(f"Bitline split, {count} samples")
    split_axes.legend(loc="lower right")

    # draw the offset samples with their sigma
    reach = max(abs(value) for values in data["offset"] for value in values)
    for index, values in enumerate(data["offset"]):
        offset_axes.plot(index + spread, values, "o", color="tab:purple", markersize=2.5, alpha=0.8)
        offset_axes.text(index, reach * 1.25, f"σ {numpy.std(values, ddof=1):.1f}", ha="center",
                         fontsize=7)
    offset_axes.axhline(0, color="0.5", linewidth=0.8)
    offset_axes.set_ylim(-reach * 1.5, reach * 1.5)
    offset_axes.set_ylabel("sense offset, input-referred (mV)")
    offset_axes.set_title(f"Sense offset, {count} samples")

    for axes in (split_axes, offset_axes):
        axes.set_xticks(numpy.arange(len(corners)), corners)
        axes.set_xlim(-0.6, len(corners) - 0.4)
    save(figure, path)


def summary(name, data, corners):
    if name == "corners":
        slowest = int(numpy.argmax(data["access"]))
        smallest = int(numpy.argmin(data["split"]))
        model = "" if data["model"] is None else ", with the model"
        return (f"access up to {data['access'][slowest]:.2f} ns at {corners[slowest]}, "
                f"split down to {data['split'][smallest]:.1f} mV at {corners[smallest]}{model}")
    if name == "butterfly":
        sides = " and ".join(f"{side * 1e3:.1f}" for _, _, side in data["squares"])
        return f"{data['corner']}, lobes {sides} mV"
    least = [min(values) for values in data["split"]]
    sigmas = [numpy.std(values, ddof=1) for values in data["offset"]]
    return (f"{len(data['split'][0])} samples a corner, split down to {min(least):.1f} mV at "
            f"{corners[int(numpy.argmin(least))]}, offset sigma up to {max(sigmas):.2f} mV at "
            f"{corners[int(numpy.argmax(sigmas))]}")


def shown_path(path):
    full = os.path.abspath(path)
    return os.path.relpath(full, ROOT) if full.startswith(ROOT + os.sep) else full


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run.")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, help="out folder of the run")
    parser.add_argument("--config", default=DEFAULT_CONFIG)
    parser.add_argument("--folder", default=HERE, help="where the PNGs go")
    parser.add_argument("--label", default="", help="words added to each plot's source line")
    parser.add_argument("--only", default=",".join(PLOTS), help="plots to draw, with commas between them")
    args = parser.parse_args(argv)

    names = [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        print(f"plots: --only takes {', '.join(PLOTS)}", file=sys.stderr)
        return 2

    # read everything first, so that no plot is drawn from part of a run
    readers = {"corners": corners_data, "butterfly": butterfly_data, "distributions": distributions_data}
    try:
        config = Config(args.config)
        run = Run(args.run)
        data = {name: readers[name](run, config) for name in names}
    except PlotError as error:
        print(f"plots: {error}; no plot written", file=sys.stderr)
        return 1
    if matplotlib is None:
        print("plots: matplotlib is not installed (python3 -m pip install matplotlib); no plot written",
              file=sys.stderr)
        return 1

    # draw each plot
    caption = f"source: {run.kind}, {shown_path(args.run)}"
    if args.label:
        caption += f", {args.label}"
    drawers = {"corners": draw_corners, "butterfly": draw_butterfly, "distributions": draw_distributions}
    os.makedirs(args.folder, exist_ok=True)
    with matplotlib.rc_context(STYLE):
        for name in names:
            path = os.path.join(args.folder, FILES[name])
            drawers[name](data[name], config.corners, caption, path)
            print(f"plots: wrote {shown_path(path)} ({summary(name, data[name], config.corners)})",
                  flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
