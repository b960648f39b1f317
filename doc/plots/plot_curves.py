#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_curves.py  Datasheet curves over the three corners
# ---------------------------------------------------------------------------
"""Draw one datasheet curve from signoff run folders or a values.csv."""

import argparse
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
TC_POINT = re.compile(r"^tc point: temp (\S+) C, code (\d+), vref (\S+) V")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# 600 x 400 pixels
SIZE = (6.0, 4.0)
DPI = 100


class CurveError(Exception):
    pass


# ------------------------------------------------------------ inputs
def run_file(runs, bench, corner, name):
    """The one file NAME of BENCH at CORNER among signoff output folders."""
    found = [path for run in runs
             for path in [pathlib.Path(run) / "spec" / bench / corner / name] if path.is_file()]
    if len(found) != 1:
        where = ", ".join(str(run) for run in runs)
        raise CurveError(f"{len(found)} copies of spec/{bench}/{corner}/{name} in {where}, need exactly one")
    return found[0]


def read_curve(path, minimum_points=10):
    """Two columns, frequency and value, with rising positive frequencies."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"{path}: {error}")
    if data.shape[1] != 2 or data.shape[0] < minimum_points:
        raise CurveError(f"{path}: expected two columns and {minimum_points} rows or more, found {data.shape}")
    frequency, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise CurveError(f"{path}: frequencies not rising and positive, or values not finite")
    return frequency, value


def read_figures(log):
    """The 'name = number' lines of a run log."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def read_tc(path):
    """Temperatures, codes and VREF from the 'tc point' lines of a tc run log."""
    try:
        log = pathlib.Path(path).read_text()
    except OSError as error:
        raise CurveError(f"{path}: {error}")
    points = []
    for line in log.splitlines():
        match = TC_POINT.match(line)
        if match:
            try:
                points.append((float(match.group(1)), int(match.group(2)), float(match.group(3))))
            except ValueError:
                raise CurveError(f"{path}: unreadable line {line!r}")
    if len(points) < 8:
        raise CurveError(f"{path}: {len(points)} tc points, the bench prints at least 8")
    figures = read_figures(log)
    if "tc_ppm" not in figures:
        raise CurveError(f"{path}: no tc_ppm figure, so the run failed its own checks")
    temperature, code, vref = (np.array(column) for column in zip(*points))
    return temperature, code, vref, figures["tc_ppm"]


def read_emi(path):
    """Map of corner to (frequencies, shifts in %) from the emi_shift rows of values.csv."""
    shifts = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                if record.get("row") != "emi_shift":
                    continue
                match = re.fullmatch(r"(\w+) fin=(\S+)(?: .*)?", record["where"] or "")
                if not match:
                    raise CurveError(f"{path}: emi_shift place {record['where']!r} has no corner and fin")
                try:
                    fin, shift = float(match.group(2)), float(record["value"])
                except ValueError:
                    raise CurveError(f"{path}: emi_shift record {record} is not numeric")
                shifts.setdefault(match.group(1), []).append((fin, shift))
    except (OSError, csv.Error, KeyError) as error:
        raise CurveError(f"{path}: {error}")
    for corner in CORNERS:
        if len(shifts.get(corner, [])) < 3:
            raise CurveError(f"{path}: fewer than three emi_shift frequencies at {corner}")
    return {corner: tuple(np.array(column) for column in zip(*sorted(shifts[corner]))) for corner in CORNERS}


# ------------------------------------------------------------ plots
def new_figure():
    figure, axes = plt.subplots(figsize=SIZE)
    axes.grid(True, which="both", color="0.85", linewidth=0.5)
    return figure, axes


def finish(figure, axes, title, label, target):
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, label, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def plot_tc(runs, title, label, target):
    figure, axes = new_figure()
    for corner in CORNERS:
        temperature, code, vref, tc_ppm = read_tc(run_file(runs, "tc", corner, "run.log"))
        codes = ", ".join(str(value) for value in sorted(set(code)))
        axes.plot(temperature, vref, "o-", markersize=3, color=COLOURS[corner],
                  label=f"{corner}, {tc_ppm:.1f} ppm/C, code {codes}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (V)")
    axes.ticklabel_format(axis="y", useOffset=False)
    finish(figure, axes, title, label, target)


def plot_psrr(runs, title, label, target):
    figure, axes = new_figure()
    for corner in CORNERS:
        frequency, psrr = read_curve(run_file(runs, "psrr", corner, "psrr_curve.txt"))
        axes.semilogx(frequency, psrr, color=COLOURS[corner], label=corner)
    axes.plot([1e6], [25], "v", color="tab:green", label="limit at 1 MHz, 25 dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR, VDDA to VREF (dB)")
    finish(figure, axes, title, label, target)


def plot_noise(runs, title, label, target):
    figure, axes = new_figure()
    for corner in CORNERS:
        frequency, density = read_curve(run_file(runs, "noise", corner, "noise_spectrum.txt"))
        if np.any(density <= 0):
            raise CurveError(f"noise at {corner}: density not positive")
        axes.loglog(frequency, density * 1e6, color=COLOURS[corner], label=corner)
    axes.axvspan(0.1, 10, color="tab:green", alpha=0.1, label="0.1 to 10 Hz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VREF noise density (uV/rtHz)")
    finish(figure, axes, title, label, target)


def plot_zout(runs, title, label, target):
    figure, axes = new_figure()
    for corner in CORNERS:
        frequency, impedance = read_curve(run_file(runs, "zout", corner, "zout_curve.txt"))
        if np.any(impedance <= 0):
            raise CurveError(f"zout at {corner}: impedance not positive")
        axes.loglog(frequency, impedance, color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Zout| at VREF, 10 pF load (kOhm)")
    finish(figure, axes, title, label, target)


def plot_emi(values, title, label, target):
    shifts = read_emi(values)
    figure, axes = new_figure()
    for corner in CORNERS:
        frequency, shift = shifts[corner]
        # a shift below 1e-5 % is drawn at 1e-5 % to keep it on the log axis
        axes.loglog(frequency, np.maximum(shift, 1e-5), "o-", color=COLOURS[corner], label=corner)
    axes.axhline(1, color="tab:green", linestyle="--", label="limit, 1 %")
    axes.set_ylim(1e-4, 3)
    axes.set_xlabel("frequency of the 150 mV sine on VDDA (Hz)")
    axes.set_ylabel("VREF shift (%)")
    finish(figure, axes, title, label, target)


PLOTS = {"tc": plot_tc, "psrr": plot_psrr, "noise": plot_noise, "zout": plot_zout}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", choices=sorted(PLOTS) + ["emi"])
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--run", action="append", default=[], help="signoff output folder, may repeat")
    parser.add_argument("--values", type=pathlib.Path, help="spec/values.csv, for emi")
    parser.add_argument("--title", required=True)
    parser.add_argument("--label", required=True, help="the run that made the data, in words")
    arguments = parser.parse_args(argv)

    try:
        if arguments.curve == "emi":
            if arguments.values is None:
                raise CurveError("emi needs --values")
            plot_emi(arguments.values, arguments.title, arguments.label, arguments.output)
        else:
            if not arguments.run:
                raise CurveError(f"{arguments.curve} needs --run")
            PLOTS[arguments.curve](arguments.run, arguments.title, arguments.label, arguments.output)
    except CurveError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
