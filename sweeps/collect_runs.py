#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# collect_runs.py  Figures of a signoff sim run, one row a corner
# ---------------------------------------------------------------------------
"""Write the figures that one bench printed at each corner as a Markdown table.

The figures are copied from each run's log, and signoff's own lines about the
runs and rows are copied from its saved output. Nothing is judged here.
"""

import argparse
import csv
import math
import pathlib
import re
import sys

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?(nan|inf)", re.IGNORECASE)


def fail(message):
    raise SystemExit(f"collect_runs: {message}")


def read_figures(log, names):
    """Last value printed as 'name = number' for each name, from one run log."""
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        for name in names:
            match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S*)", line)
            if not match:
                continue
            token = match.group(1)
            # ngspice echoes an empty value when the vector was never made
            if token == "":
                continue
            if not NUMBER.fullmatch(token):
                fail(f"{log}: '{name}' is printed as '{token}', which is not a number")
            figures[name] = float(token)
    return figures


def first_error(log):
    for line in log.read_text(errors="replace").splitlines():
        if re.search(r"\berror\b|failed|aborted|too small", line, re.IGNORECASE):
            return line.strip()
    return "no error line in the log"


def run_corner(folder, corners):
    """Corner of a run folder such as tt or tt_fin_1e9, longest name first."""
    for corner in sorted(corners, key=len, reverse=True):
        if folder == corner or folder.startswith(corner + "_"):
            return corner
    return None


def read_values(path):
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        fail(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for row in rows[1:]:
        if len(row) != len(VALUES_HEADER):
            fail(f"{path}: row {row} has {len(row)} fields")
    return [dict(zip(VALUES_HEADER, row)) for row in rows[1:]]


def signoff_lines(log, bench, corners):
    """signoff's line for each run ('BENCH CORNER: ...') and for each row."""
    runs, rows = {}, []
    for line in log.read_text(errors="replace").splitlines():
        line = line.strip()
        if line.startswith("row "):
            rows.append(line)
            continue
        match = re.match(rf"{re.escape(bench)} (\S+?)( [^:]*)?:\s*(.*)", line)
        if match and match.group(1) in corners:
            runs.setdefault(match.group(1), []).append(match.group(3))
    return runs, rows


def collect(folder, log, bench, corners, names):
    spec = folder / "spec"
    bench_folder = spec / bench
    if not bench_folder.is_dir():
        fail(f"{bench_folder} does not exist; the bench did not run")
    if not log.is_file():
        fail(f"{log} does not exist")
    if not (spec / "values.csv").is_file():
        fail(f"{spec / 'values.csv'} does not exist")
    values = read_values(spec / "values.csv")

    results = {corner: None for corner in corners}
    for run_log in sorted(bench_folder.glob("*/run.log")):
        corner = run_corner(run_log.parent.name, corners)
        if corner is None:
            continue
        figures = read_figures(run_log, names)
        missing = [name for name in names if name not in figures]
        note = f"no {', '.join(missing)}: {first_error(run_log)}" if missing else ""
        results[corner] = (figures, note)

    runs, rows = signoff_lines(log, bench, corners)
    return results, runs, rows, values


def cell(value):
    if math.isnan(value):
        return "nan"
    return f"{value:.6g}"


def write_markdown(target, title, command, commit, netlist, bench, names, collected):
    results, runs, rows, values = collected
    lines = [f"# {title}", ""]
    lines.append(f"The table below was written by sweeps/collect_runs.py from `{command}`, "
                 f"run on commit {commit} ({netlist}). Each figure is the value that the "
                 f"{bench} bench printed at that corner, and the last column is signoff's own "
                 f"line about the run. A corner without a figure is a failed or missing run.")
    lines.append("")
    lines.append("| Corner | " + " | ".join(names) + " | Run |")
    lines.append("|" + "---|" * (len(names) + 2))
    for corner, result in results.items():
        said = "; ".join(runs.get(corner, [])) or "no line from signoff"
        if result is None:
            lines.append(f"| {corner} | " + " | ".join("" for _ in names) + f" | no run folder; {said} |")
            continue
        figures, note = result
        shown = [cell(figures[name]) if name in figures else "" for name in names]
        lines.append(f"| {corner} | " + " | ".join(shown) + f" | {'; '.join(filter(None, [note, said]))} |")
    lines.append("")
    lines.append("signoff reported the rows of this run as follows.")
    lines.append("")
    lines.append("```")
    lines.extend(rows or ["(no row line in signoff's output)"])
    lines.append("```")
    lines.append("")
    lines.append("The values in signoff's values.csv are listed below.")
    lines.append("")
    lines.append("| Row | Where | Value | Unit | Netlist |")
    lines.append("|---|---|---|---|---|")
    for value in values:
        lines.append("| " + " | ".join(value[key] for key in VALUES_HEADER) + " |")
    if not values:
        lines.append("| (none) | | | | |")
    target.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=pathlib.Path, help="signoff sim --out folder")
    parser.add_argument("log", type=pathlib.Path, help="saved output of signoff sim")
    parser.add_argument("target", type=pathlib.Path, help="Markdown file to write")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--corners", required=True, help="comma-separated corner names")
    parser.add_argument("--figures", required=True, help="comma-separated figure names")
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--netlist", default="schematic")
    args = parser.parse_args(argv)

    corners = [name for name in args.corners.split(",") if name]
    names = [name for name in args.figures.split(",") if name]
    if not corners or not names:
        fail("give at least one corner and one figure")
    collected = collect(args.folder, args.log, args.bench, corners, names)
    write_markdown(args.target, args.title, args.command, args.commit, args.netlist,
                   args.bench, names, collected)
    print(f"collect_runs: wrote {args.target}")


if __name__ == "__main__":
    sys.exit(main())
