"""Plots for the datasheet, from the output folder of a signoff run of signoff/bogbean.toml."""
import argparse
import csv
import datetime
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")

ENERGY_BARS = [
    ("e_timing_pj", "timing"),
    ("e_row_pj", "row driver"),
    ("e_ref_pj", "reference"),
    ("e_columns_pj", "columns"),
    ("e_word_pj", "read"),
    ("e_refresh_pj", "refresh"),
]
CELL_CURVE_HEADER = ["level_v", "current_ua"]
RECORDS_HEADER = ["interval_us", "first_misread_us"]
WIDTH, HEIGHT, DPI = 6.4, 4.0, 100


class MissingInput(Exception):
    pass


class Run:
    def __init__(self, folder, config, label=None):
        if not folder.is_dir():
            raise MissingInput(f"run folder {show(folder)} is missing")
        self.folder = folder
        self.label = label
        self.report = {}
        if (folder / "report.json").is_file():
            self.report = json.loads((folder / "report.json").read_text())
        self.config = config
        tables = configuration(config)
        self.rows = {row["name"]: row for row in tables.get("spec", [])}
        self.corners = [corner["name"] for corner in tables.get("corner", [])]

    def caption(self, source):
        name = self.report.get("name") or self.config.stem
        parts = [f"Run {name}, {self.label}" if self.label else f"Run {name} in {show(self.folder)}"]
        report = self.folder / "report.json"
        if report.is_file():
            written = datetime.date.fromtimestamp(report.stat().st_mtime)
            parts.append(f"report of {self.report.get('date', written)}")
        if self.report.get("commit"):
            parts.append(f"commit {self.report['commit']}")
        return ", ".join(parts) + f". Data from the {source}."

    def points(self, bench):
        folder = self.folder / "spec" / bench
        points = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
        if not points:
            raise MissingInput(f"{show(folder)} holds no run of bench {bench}")
        return points

    def point(self, bench, name):
        folder = self.folder / "spec" / bench / name
        if not folder.is_dir():
            raise MissingInput(f"{show(folder)} is missing")
        return folder

    def limit(self, row, key):
        if row not in self.rows or key not in self.rows[row]:
            raise MissingInput(f"{show(self.config)} gives no {key} for row {row}")
        return self.rows[row][key]


def show(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def configuration(config):
    if not config.is_file():
        raise MissingInput(f"configuration {show(config)} is missing")
    data = tomllib.loads(config.read_text())
    included = data.get("include", [])
    tables = {key: list(data.get(key, [])) for key in ("spec", "corner")}
    for name in [included] if isinstance(included, str) else included:
        for key, entries in configuration(ROOT / name).items():
            tables[key] += entries
    return tables


def read_text(path):
    if not path.is_file():
        raise MissingInput(f"{show(path)} is missing")
    return path.read_text(errors="replace")


def figures(point, names):
    log = point / "command.log"
    printed = {name: value for name, value in FIGURE.findall(read_text(log))}
    values = {}
    for name in names:
        if name not in printed:
            raise MissingInput(f"{show(log)} prints no {name}")
        try:
            values[name] = float(printed[name])
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise MissingInput(f"{show(log)} prints {name} = {printed[name]}, not a number")
    return values


def netlist_source(point):
    # signoff heads each cell of a run's cells.spice with its origin, and an extracted one says so
    text = read_text(point / "cells.spice")
    return "extracted column" if re.search(r"(?m)^\* column, extracted", text) else "schematic"


def read_table(path, header, optional=()):
    lines = read_text(path).splitlines()
    rows = list(csv.reader(lines))
    if not rows or [word.strip() for word in rows[0]] != header:
        raise MissingInput(f"{show(path)} must begin with the header {','.join(header)}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(header):
            raise MissingInput(f"{show(path)} line {number} has {len(row)} fields, not {len(header)}")
        for name, word in zip(header, row):
            if not word.strip() and name not in optional:
                raise MissingInput(f"{show(path)} line {number} has no {name}")
        try:
            table.append([float(word) if word.strip() else math.nan for word in row])
        except ValueError:
            raise MissingInput(f"{show(path)} line {number} is not numeric") from None
    if not table:
        raise MissingInput(f"{show(path)} has no data")
    return np.array(table)


def corner_order(run, corners):
    return [corner for corner in run.corners if corner in corners] + sorted(set(corners) - set(run.corners))


def new_figure(title, caption):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes.set_title(title, fontsize=11)
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3")
    return figure, axes


def save(figure, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {show(path)}")


def plot_energy(run, out):
    point = run.point("read_energy", "tt")
    values = figures(point, [name for name, _ in ENERGY_BARS])
    read_limit = run.limit("read_energy", "max")
    refresh_limit = run.limit("refresh_energy", "max")
    source = netlist_source(point)

    figure, axes = new_figure("Read and refresh energy at tt", run.caption(source))
    labels = [label for _, label in ENERGY_BARS]
    heights = [values[name] for name, _ in ENERGY_BARS]
    colours = ["tab:blue"] * 4 + ["tab:orange", "tab:red"]
    bars = axes.bar(labels, heights, color=colours, width=0.6)
    axes.bar_label(bars, fmt="%.2f", fontsize=8, padding=2)

    # limits over the bars they judge
    axes.hlines([read_limit, refresh_limit], [3.6, 4.6], [4.4, 5.4], colors="black", linestyles="dashed", zorder=3,
                label=f"limits, read {read_limit:g} pJ and refresh {refresh_limit:g} pJ")
    axes.legend(fontsize=8, loc="upper left")

    axes.axvline(3.5, color="0.7", linewidth=0.8)
    axes.text(1.5, max(heights) * 0.8, "share of a read, by supply", fontsize=8, ha="center", color="0.3")
    axes.set_ylim(0, max(heights + [read_limit, refresh_limit]) * 1.2)
    axes.set_ylabel("energy (pJ)")
    save(figure, out / "read_energy.png")


def plot_trips(run, out):
    samples = {}
    for point in run.points("sense_margin"):
        match = SAMPLE.match(point.name)
        if match:
            samples.setdefault(match[1], {})[int(match[2])] = point
    if not samples:
        raise MissingInput(f"{show(run.folder / 'spec' / 'sense_margin')} holds no mismatch sample")

    corners = corner_order(run, samples)
    trips, sources = {}, set()
    for corner in corners:
        numbers = sorted(samples[corner])
        if numbers != list(range(1, len(numbers) + 1)):
            gap = min(set(range(1, numbers[-1] + 1)) - set(numbers))
            raise MissingInput(f"{show(run.folder / 'spec' / 'sense_margin' / f'{corner}_sample_{gap}')} is missing")
        trips[corner] = [figures(samples[corner][number], ["trip_sixths"])["trip_sixths"] for number in numbers]
        sources.add(netlist_source(samples[corner][numbers[0]]))
    low, high = run.limit("trip_centred", "min"), run.limit("trip_centred", "max")

    counts = sorted({len(values) for values in trips.values()})
    title = f"Trip of each mismatch sample, {'/'.join(map(str, counts))} samples a corner"
    figure, axes = new_figure(title, run.caption(" and ".join(sorted(sources))))
    axes.axhspan(low, high, color="tab:green", alpha=0.08)
    for edge in (low, high):
        axes.axhline(edge, color="tab:green", linewidth=1)
    axes.text(len(corners) - 0.5, high, "window", fontsize=8, color="tab:green", ha="right", va="bottom")

    # fixed seed so the strips do not move between runs
    jitter = np.random.default_rng(1)
    for index, corner in enumerate(corners):
        values = np.array(trips[corner])
        spread = jitter.uniform(-0.18, 0.18, len(values))
        axes.plot(index + spread, values, "o", color="tab:blue", markersize=4, alpha=0.7,
                  label="sample" if index == 0 else None)
        if len(values) > 1:
            sigma = values.std(ddof=1)
            axes.errorbar(index + 0.32, values.mean(), yerr=3 * sigma, fmt="s", color="black", markersize=4,
                          capsize=3, label="mean and 3 sigma" if index == 0 else None)

    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    every = np.concatenate([np.array(values) for values in trips.values()])
    axes.set_ylim(min(low, every.min()) - 0.8, max(high, every.max()) + 0.8)
    axes.set_ylabel("trip (sixths of the window)")
    axes.legend(fontsize=8, loc="lower right")
    save(figure, out / "trip_sixths.png")


def plot_cell_curve(run, out):
    # the model bench sweeps the cell in place in the column, so the curve is from the netlist it ran
    points = [point for point in run.points("model") if not SAMPLE.match(point.name)]
    curves = {point.name: read_table(point / "cell_curve.csv", CELL_CURVE_HEADER) for point in points}
    sources = {netlist_source(point) for point in points}

    figure, axes = new_figure("Read current against stored level", run.caption(" and ".join(sorted(sources))))
    for corner in corner_order(run, curves):
        order = np.argsort(curves[corner][:, 0])
        axes.plot(curves[corner][order, 0], curves[corner][order, 1], marker=".", label=corner)
    axes.set_xlabel("stored level (V)")
    axes.set_ylabel("read current (uA)")
    axes.grid(True, color="0.9")
    axes.legend(fontsize=8)
    save(figure, out / "cell_current.png")


def plot_records(run, out):
    # the records are printed at tt, and drawn too from any other corner that has them
    optional = ["first_misread_us"]
    records = {"tt": read_table(run.point("model", "tt") / "records.csv", RECORDS_HEADER, optional)}
    for point in run.points("model"):
        if point.name != "tt" and (point / "records.csv").is_file():
            records[point.name] = read_table(point / "records.csv", RECORDS_HEADER, optional)

    every = np.concatenate(list(records.values()))
    found = every[np.isfinite(every[:, 1]), 1]
    top = 1.25 * max(found.max() if found.size else 0, every[:, 0].max())

    figure, axes = new_figure("Retention against refresh interval, model records", run.caption("model"))
    corners = corner_order(run, records)
    for index, corner in enumerate(corners):
        table = records[corner]
        colour = f"C{index}"
        # corners side by side at each interval
        shift = 1.05 ** (index - (len(corners) - 1) / 2)
        misread = np.isfinite(table[:, 1])
        axes.plot(table[misread, 0] * shift, table[misread, 1], "o", color=colour, label=f"{corner}, first misread")
        if (~misread).any():
            axes.plot(table[~misread, 0] * shift, np.full((~misread).sum(), top * 0.94), "^", color=colour,
                      markerfacecolor="none", label=f"{corner}, no misread found")
    axes.set_xscale("log")
    intervals = sorted(set(every[:, 0]))
    axes.set_xticks(intervals, [f"{interval:g}" for interval in intervals])
    axes.minorticks_off()
    axes.set_ylim(0, top)
    axes.set_xlabel("refresh interval (us)")
    axes.set_ylabel("time of first misread (us)")
    axes.grid(True, color="0.9")
    axes.legend(fontsize=8)
    save(figure, out / "refresh_records.png")


PLOTS = {"energy": plot_energy, "trips": plot_trips, "cell_curve": plot_cell_curve, "records": plot_records}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "bogbean",
                        help="output folder of the signoff run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "bogbean.toml",
                        help="configuration that gives the limits")
    parser.add_argument("--label", help="names the run in each caption in place of its folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots", help="folder for the PNG files")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)}; all when none is named")
    args = parser.parse_args()
    matplotlib.use("Agg")
    if unknown := [name for name in args.plots if name not in PLOTS]:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")

    try:
        run = Run(args.run, args.config, args.label)
    except MissingInput as error:
        sys.exit(f"plots.py: {error}")

    # draw every plot whose inputs are there, then fail for the rest
    failed = []
    for name in args.plots or PLOTS:
        try:
            PLOTS[name](run, args.out)
        except MissingInput as error:
            failed.append(name)
            print(f"plots.py: {name}: {error}", file=sys.stderr)
    if failed:
        sys.exit(f"plots.py: not drawn: {', '.join(failed)}")


if __name__ == "__main__":
    main()
