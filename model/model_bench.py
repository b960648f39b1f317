#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py  Model parameters, Icarus run and transistor comparison
# ---------------------------------------------------------------------------
"""Fit the real-number model at one corner and compare it with the macro.

Run by signoff as the command of the model bench, from the project root,
with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP and
SIGNOFF_VDD set. It also writes VREF against code and against temperature
from the model into the run folder, for the datasheet.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
BOLTZMANN_Q = 8.617333e-5
KELVIN = 273.15
AREA_RATIO = 8.0
FIT_TEMPERATURES = [-20.0, 0.0, 30.0, 60.0, 110.0]
COMPARE_CODES = [0, 32, 63]
RECORD_TEMPERATURES = [-20.0 + 10.0 * step for step in range(14)]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z][\w.\-+]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ------------------------------------------------------------ ngspice

def run_deck(name, replace, workdir, header, netlist):
    """Run benches/model/NAME.sp with its tokens replaced and return its figures."""
    with open(os.path.join(DECKS, name + ".sp")) as source:
        lines = source.read().splitlines()
    body = "\n".join(lines[1:])
    for token, value in replace.items():
        body = body.replace(token, value)
    deck = os.path.join(workdir, name + ".sp")
    with open(deck, "w") as out:
        out.write(lines[0] + "\n")
        out.write(".include %s\n.include %s\n" % (header, netlist))
        out.write(body + "\n")

    log = os.path.join(workdir, name + ".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=workdir,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError("ngspice failed on %s (exit %d, log %s)" % (name, status, log))
    return read_figures(log)


def read_figures(log):
    figures = {}
    with open(log) as text:
        for line in text:
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def need(figures, name, deck):
    if name not in figures:
        raise BenchError("%s printed no %s" % (deck, name))
    return figures[name]


# ------------------------------------------------------------ fits

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise BenchError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def least_squares(design, values):
    """Coefficients c minimising |design c - values|, by the normal equations."""
    width = len(design[0])
    normal = [[sum(row[i] * row[j] for row in design) for j in range(width)] for i in range(width)]
    right = [sum(row[i] * value for row, value in zip(design, values)) for i in range(width)]
    return solve(normal, right)


def fit_pnp(temperatures, veb1, veb1_eighth, current, t0_c):
    """Ideality (linear in T) and the saturation current's XTI and EG."""
    t0 = t0_c + KELVIN
    kelvins = [t + KELVIN for t in temperatures]
    ideality = [(v - w) / (BOLTZMANN_Q * k * math.log(AREA_RATIO))
                for v, w, k in zip(veb1, veb1_eighth, kelvins)]
    n0, n1 = least_squares([[1.0, k - t0] for k in kelvins], ideality)

    # ln IS(T) = ln IS0 + XTI ln(T/T0) - EG/(k/q) (1/T - 1/T0)
    ln_is = []
    for v, k, i in zip(veb1, kelvins, current):
        n = n0 + n1 * (k - t0)
        ln_is.append(math.log(i) - v / (n * BOLTZMANN_Q * k))
    design = [[1.0, math.log(k / t0), -(1.0 / k - 1.0 / t0) / BOLTZMANN_Q] for k in kelvins]
    ln_is0, xti, eg = least_squares(design, ln_is)
    return {"N0": n0, "N1": n1, "LN_IS0": ln_is0, "XTI": xti, "EG": eg}


def fit_quadratic(temperatures, values, t0_c):
    design = [[1.0, t - t0_c, (t - t0_c) ** 2] for t in temperatures]
    a, b, c = least_squares(design, values)
    return a, b / a, c / a


# ------------------------------------------------------------ Icarus

def run_model(params, points, workdir):
    """Compile the model with its parameters and run the points through it."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError("%s is not on PATH" % tool)
    with open(os.path.join(workdir, "hantrim_model_params.svh"), "w") as out:
        out.write(",\n".join("    .%s(%.12g)" % (name, value) for name, value in params.items()))
        out.write("\n")
    with open(os.path.join(workdir, "points.txt"), "w") as out:
        for mode, celsius, supply, code in points:
            out.write("%d %.4f %.4f %d\n" % (mode, celsius, supply, code))

    sources = [os.path.join(ROOT, path) for path in (
        "model/hantrim_cmp_model.sv", "model/hantrim_model.sv", "model/hantrim_model_tb.sv",
        "rtl/hantrim_cal.sv", "rtl/hantrim_logic.sv")]
    binary = os.path.join(workdir, "hantrim_model.vvp")
    log = os.path.join(workdir, "icarus.log")
    with open(log, "w") as out:
        status = subprocess.run(["iverilog", "-g2012", "-I", workdir, "-o", binary] + sources,
                                stdout=out, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise BenchError("iverilog failed (log %s)" % log)
        result = subprocess.run(["vvp", "-n", binary, "+points=points.txt"], cwd=workdir,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        out.write(result.stdout)
    if result.returncode != 0:
        raise BenchError("vvp failed (log %s)" % log)

    fixed, search = [], []
    count = None
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:2] == ["point", "fixed"]:
            fixed.append((float(words[2]), float(words[3]), int(words[4]), float(words[5])))
        elif words[:2] == ["point", "search"]:
            search.append((float(words[2]), float(words[3]), int(words[4]), float(words[5]),
                           float(words[6]), float(words[7])))
        elif words[:2] == ["points", "="]:
            count = int(words[2])
    if count != len(points) or len(fixed) + len(search) != len(points):
        raise BenchError("the model ran %s of %d points (log %s)" % (count, len(points), log))
    return fixed, search


# ------------------------------------------------------------ bench

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: %s unset" % ", ".join(missing))
    return {name: os.environ[name] for name in names}


def characterise(env):
    """Block simulations at the corner; returns the model parameters and the transistor figures."""
    workdir = env["SIGNOFF_DIR"]
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    celsius = float(env["SIGNOFF_TEMP"])
    supply = float(env["SIGNOFF_VDD"])
    with open(os.path.join(workdir, ".spiceinit"), "w") as out:
        out.write(SPICEINIT)

    core = os.path.join(ROOT, "circuits", "hantrim_core.spice")
    with open(os.path.join(ROOT, "benches", "include", "logic.spi")) as source:
        logic = source.read().replace("$ROOT", ROOT)
    logic_path = os.path.join(workdir, "logic.spi")
    with open(logic_path, "w") as out:
        out.write(logic)

    # transistor search from the settled point
    search = run_deck("search", {"CORE": core, "LOGIC": logic_path}, workdir, header, netlist)
    code = int(round(need(search, "search_code", "search.sp")))
    final = need(search, "search_vref", "search.sp")
    close = need(search, "vref_close", "search.sp")
    cal_fall = need(search, "cal_fall_s", "search.sp")
    if abs(close - final) > 1e-3:
        settle_s = need(search, "settled_s", "search.sp") - cal_fall
        tau_us = settle_s / math.log(abs(close - final) / 1e-3) * 1e6
    else:
        settle_s, tau_us = 0.0, float("nan")

    # core at fixed codes, a forced tap difference and supply steps, in the
    # order of the segments of core.sp
    fixed = run_deck("core", {"SEARCH_CODE": str(code)}, workdir, header, netlist)
    segment = {name: index + 1 for index, name in enumerate(
        ["code0", "code32", "code63", "search", "vos_plus", "vos_minus", "vdd_plus", "vdd_minus"])}

    def point(quantity, name):
        return need(fixed, "%s_p%d" % (quantity, segment[name]), "core.sp")

    drift = max(point("drift", name) for name in segment)
    if drift > 20e-6:
        raise BenchError("VREF still moves %.1f uV in the last 1 us of a core.sp segment" % (drift * 1e6))
    transistor = {c: point("vref", "code%d" % c) for c in COMPARE_CODES}
    transistor[code] = point("vref", "search")
    vin = {c: point("vin", "code%d" % c) for c in COMPARE_CODES}
    gain_vref = ((point("vref", "vos_plus") - point("vref", "vos_minus"))
                 / (point("vin", "vos_plus") - point("vin", "vos_minus")))
    supply_gain = (point("vref", "vdd_plus") - point("vref", "vdd_minus")) / 0.1
    current = point("iq1", "code32")
    levels = {name: point(name, "code32") for name in ("x", "y", "z", "vbg")}

    # pnp and resistor arrays over temperature at the working levels
    temperatures = sorted(set(FIT_TEMPERATURES + [celsius]))
    temperature_text = " ".join("%g" % t for t in temperatures)
    pnp = run_deck("pnp", {"IBIAS": "%.6e" % current, "TCORNER": "%g" % celsius,
                           "TEMPS": temperature_text}, workdir, header, netlist)
    res = run_deck("res", {"VBG0": "%.6f" % levels["vbg"], "X0": "%.6f" % levels["x"],
                           "Y0": "%.6f" % levels["y"], "Z0": "%.6f" % levels["z"],
                           "TEMPS": temperature_text}, workdir, header, netlist)

    def at(figures, name, deck):
        return [need(figures, "%s_t%g" % (name, t), deck) for t in temperatures]

    veb1 = at(pnp, "veb1", "pnp.sp")
    veb2 = at(pnp, "veb2", "pnp.sp")
    veb1_eighth = at(pnp, "veb1_eighth", "pnp.sp")
    currents = [current * (t + KELVIN) / (celsius + KELVIN) for t in temperatures]
    params = {"T0_C": celsius}
    params.update(fit_pnp(temperatures, veb1, veb1_eighth, currents, celsius))
    params["AREA_RATIO"] = AREA_RATIO

    rbranch = at(res, "rbranch", "res.sp")
    r3 = at(res, "r3", "res.sp")
    kdiv = at(res, "kdiv", "res.sp")
    here = temperatures.index(celsius)
    params["R3_0"], params["R3_TC1"], params["R3_TC2"] = fit_quadratic(temperatures, r3, celsius)
    params["RATIO"] = rbranch[here] / r3[here]
    params["KDIV"] = kdiv[here]

    params["GAIN"] = gain_vref / kdiv[here]
    params["VIN_CODE0"] = vin[0]
    params["VIN_CODE32"] = vin[32]
    params["VIN_CODE63"] = vin[63]
    params["VDD0"] = supply
    params["SUPPLY_GAIN"] = supply_gain

    # wake timeline from the supply ramp
    wake = run_deck("startup", {"CORE": core}, workdir, header, netlist)
    ready_s = max(need(wake, "done_s", "startup.sp"), need(wake, "supok_s", "startup.sp"))
    params["READY_US"] = ready_s * 1e6
    params["TAU_US"] = tau_us if tau_us == tau_us and tau_us > 0 else 0.1
    params["CLOCK_NS"] = 125.0

    thermal = BOLTZMANN_Q * (celsius + KELVIN)
    figures = {
        "veb1_mv": veb1[here] * 1e3,
        "veb2_mv": veb2[here] * 1e3,
        "dveb_mv": (veb1[here] - veb2[here]) * 1e3,
        "pnp_ratio": math.exp((veb1[here] - veb2[here])
                              / (params["N0"] * thermal)),
        "ideality": params["N0"],
        "xti": params["XTI"],
        "eg_ev": params["EG"],
        "r_ratio": params["RATIO"],
        "r3_kohm": r3[here] * 1e-3,
        "divider_ratio": params["KDIV"],
        "offset_gain": params["GAIN"],
        "step_low_uv": (vin[32] - vin[0]) / 32 * 1e6,
        "step_high_uv": (vin[63] - vin[32]) / 31 * 1e6,
        "supply_gain_mv_per_v": supply_gain * 1e3,
        "ready_us": params["READY_US"],
        "settle_us": settle_s * 1e6,
        "code_transistor": code,
    }
    return params, figures, transistor, code


def write_records(workdir, fixed, search, transistor):
    """VREF against code and against temperature, for the datasheet."""
    with open(os.path.join(workdir, "model_vref_code.csv"), "w") as out:
        out.write("code,vref_model_v,vref_transistor_v\n")
        for _, _, code, vref in fixed:
            known = transistor.get(code)
            out.write("%d,%.7f,%s\n" % (code, vref, "" if known is None else "%.7f" % known))
    with open(os.path.join(workdir, "model_vref_temperature.csv"), "w") as out:
        out.write("temperature_c,code,vref_model_v,valid_model_us\n")
        for celsius, _, code, vref, valid_model, _ in search:
            out.write("%.1f,%d,%.7f,%.3f\n" % (celsius, code, vref, valid_model))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args()

    try:
        env = environment()
        params, figures, transistor, code = characterise(env)
        celsius = float(env["SIGNOFF_TEMP"])
        supply = float(env["SIGNOFF_VDD"])

        # every code at the corner, the search at the corner, then the
        # search at each record temperature
        points = [(0, celsius, supply, c) for c in range(64)]
        points += [(1, celsius, supply, 0)]
        points += [(1, t, supply, 0) for t in RECORD_TEMPERATURES]
        fixed, search = run_model(params, points, env["SIGNOFF_DIR"])
        write_records(env["SIGNOFF_DIR"], fixed, search[1:], transistor)
    except BenchError as error:
        print("model bench: error: %s" % error, file=sys.stderr)
        return 1

    model = {c: v for _, _, c, v in fixed}
    codes = sorted(transistor)
    errors = {c: abs(model[c] - transistor[c]) * 1e3 for c in codes}
    figures["code_model"] = search[0][2]
    figures["valid_model_us"] = search[0][4]

    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    for c in codes:
        print("vref_transistor_code%d = %.7f" % (c, transistor[c]))
        print("vref_model_code%d = %.7f" % (c, model[c]))
    print("vref_error_mv = %.4f" % max(errors.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
