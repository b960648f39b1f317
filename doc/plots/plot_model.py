#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_model.py  Model records against code and temperature
# ---------------------------------------------------------------------------
"""Plot the model bench's records and check them against the tc bench.

Reads model/CORNER/model_vref_code.csv and model_vref_temperature.csv (written
by model/model_bench.py) and the "tc point" lines of tc/CORNER/run.log from
one signoff spec folder, prints the model against the transistors at every
temperature that the tc bench ran, and writes two PNGs.
"""

import argparse
import csv
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
TC_POINT = re.compile(r"^tc point: temp (\S+) C, code (\d+), vref (\S+) V")


def read_csv(path, columns):
    """Rows of a CSV as floats, with the named columns required."""
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    with open(path, newline="") as text:
        reader = csv.DictReader(text)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in columns):
            raise SystemExit(f"{path}: expected columns {columns}, found {reader.fieldnames}")
        rows = []
        for line, row in enumerate(reader, start=2):
            try:
                rows.append({name: float(row[name]) if row[name] != "" else None for name in columns})
            except (TypeError, ValueError):
                raise SystemExit(f"{path}: line {line} is not numeric")
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return rows


def read_tc(path):
    """(temperature, code, vref) of each calibrated point of the tc bench."""
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    points = []
    for line in path.read_text().splitlines():
        if line.startswith("tc point:"):
            match = TC_POINT.match(line)
            if not match:
                raise SystemExit(f"{path}: cannot read '{line}'")
            points.append((float(match.group(1)), int(match.group(2)), float(match.group(3))))
    if not points:
        raise SystemExit(f"{path}: no tc point lines")
    return points


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise SystemExit(f"{x} C lies outside the model record ({xs[0]} to {xs[-1]} C)")
    for index in range(1, len(xs)):
        if x <= xs[index]:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def compare(model_rows, tc_points):
    """Model minus transistors in mV at each tc temperature."""
    temperatures = [row["temperature_c"] for row in model_rows]
    vrefs = [row["vref_model_v"] for row in model_rows]
    return [(celsius, code, vref, (interpolate(temperatures, vrefs, celsius) - vref) * 1e3)
            for celsius, code, vref in tc_points]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="?", default="build/signoff/hantrim/spec",
                        help="signoff spec folder with model/ and tc/ runs")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNGs")
    parser.add_argument("--run", default="", help="run named in the titles")
    args = parser.parse_args()
    spec = pathlib.Path(args.spec)
    out = pathlib.Path(args.out)

    codes, temperatures = {}, {}
    for corner in CORNERS:
        folder = spec / "model" / corner
        codes[corner] = read_csv(folder / "model_vref_code.csv",
                                 ["code", "vref_model_v", "vref_transistor_v"])
        temperatures[corner] = read_csv(folder / "model_vref_temperature.csv",
                                        ["temperature_c", "code", "vref_model_v"])

    # model against the calibrated transistor points
    print("corner   temp_c  code_tc  vref_tc_v  model_minus_tc_mv")
    worst = {}
    for corner in CORNERS:
        rows = compare(temperatures[corner], read_tc(spec / "tc" / corner / "run.log"))
        for celsius, code, vref, error in rows:
            print(f"{corner:8s} {celsius:6.0f}  {code:7d}  {vref:9.5f}  {error:17.3f}")
        worst[corner] = max(abs(row[3]) for row in rows)
    for corner in CORNERS:
        print(f"worst model_minus_tc_mv {corner} = {worst[corner]:.3f}")

    suffix = f" ({args.run})" if args.run else ""

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        rows = codes[corner]
        axes.plot([r["code"] for r in rows], [r["vref_model_v"] for r in rows], label=f"model, {corner}")
        known = [r for r in rows if r["vref_transistor_v"] is not None]
        axes.plot([r["code"] for r in known], [r["vref_transistor_v"] for r in known], "o",
                  markerfacecolor="none", color=axes.lines[-1].get_color())
    axes.plot([], [], "ko", markerfacecolor="none", label="transistors, same code")
    axes.set_xlabel("trim code")
    axes.set_ylabel("settled VREF (V)")
    axes.set_xlim(0, 63)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("VREF against trim code" + suffix, fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_vref_code.png", dpi=90)

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        rows = temperatures[corner]
        axes.plot([r["temperature_c"] for r in rows], [r["vref_model_v"] * 1e3 for r in rows],
                  label=f"model, {corner}")
        points = read_tc(spec / "tc" / corner / "run.log")
        axes.plot([p[0] for p in points], [p[2] * 1e3 for p in points], "o", markerfacecolor="none",
                  color=axes.lines[-1].get_color())
    axes.plot([], [], "ko", markerfacecolor="none", label="transistors (tc bench)")
    axes.set_xlabel("junction temperature (C)")
    axes.set_ylabel("calibrated VREF (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Calibrated VREF against temperature" + suffix, fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_vref_temperature.png", dpi=90)


if __name__ == "__main__":
    main()
