# ------------------------------------------------------------------------------
# blocks.py  block runs that give the model its parameters
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure.waveform import MeasureError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN = 1.380649e-23
NOISE_BAND = (1e6, 125e6)
CHECK_BAND = (10e6, 11e6)
CHECK_CURRENT = 1e-3
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

CELLS_FIGURES = [
    "i_p_a", "i_n_a", "v_outp_v", "v_outn_v", "v_t0_v", "v_t15_v", "v_mid_v", "r_check_ohm",
    "cas_id_a", "cas_gm_s", "cas_gmb_s", "cas_gds_s", "src_id_a", "src_gm_s", "src_gds_s",
    "sw1_id_a", "sw1_gm_s", "sw1_gmb_s", "sw1_gds_s", "sw16_id_a", "sw16_gm_s", "sw16_gmb_s", "sw16_gds_s",
    "c_t0_f", "c_t15_f", "c_t16_f", "c_t17_f", "c_t18_f", "c_mid_f", "c_outp_f", "c_outn_f",
    "noise_total_v", "noise_check_v",
]
WEIGHTS = [16, 1, 2, 4, 8]

# skew.sp: the switch that carries each weight, and its steps as (falling
# clock edge of the clock source, direction, periods since the last step).
# The first step leaves the operating point and stands for the longest hold.
SKEW_CELLS = {16: 0, 1: 15, 2: 16, 4: 17, 8: 18}
HOLDS = [1, 2, 3, 8]
SKEW_STEPS = [(10.025e-9 + 4e-9 * edge, direction, hold) for edge, direction, hold in
              [(0, "up", 8), (1, "down", 1), (2, "up", 1), (4, "down", 2), (6, "up", 2),
               (9, "down", 3), (12, "up", 3), (20, "down", 8)]]
SKEW_WINDOW = (-0.125e-9, 3.875e-9)
SKEW_FIGURES = [f"delay_{direction}_{units}_h{hold}_ps" for units in WEIGHTS for direction in ("up", "down")
                for hold in HOLDS]
SKEW_FIGURES += [f"{kind}_{units}_{unit}" for units in WEIGHTS
                 for kind, unit in (("feedthrough_on", "fc"), ("feedthrough_off", "fc"), ("current", "ua"))]

# Every line that makes a run worthless. A failed measure keeps an old value,
# and a transient fallback leaves latches unsettled.
TROUBLE = re.compile(r"(?i)^\s*(error|fatal)\b|error:|failed|transient op|timestep too small|"
                     r"aborted|no such vector|not available|unable to|undefined|invalid")


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def parse(text, names, source):
    """The figures 'name = value' of a block run's log, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$", line, re.I)
        if match and match[1].lower() in names:
            name = match[1].lower()
            if name in found:
                raise MeasureError(f"{source}: {name} printed twice")
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{source}: {name} is not a number: {match[2]}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{source}: {name} is not finite")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no value for {', '.join(missing)}")
    return found


def window_integral(time, value, start, end):
    """Integral of a piecewise-linear waveform from start to end."""
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, value)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2.0))


def equal_area_delay(time, current, start, end):
    """Instant d of the ideal step from I(start) to I(end) that has the current's area.

    Over the window the step's area is I_a (d - a) + I_b (b - d), so
    d = (I_b b - I_a a - Q) / (I_b - I_a).
    """
    before, after = np.interp([start, end], time, current)
    if abs(after - before) < 1e-3 * max(abs(before), abs(after), 1e-12):
        raise MeasureError("the current does not step inside the window")
    return (after * end - before * start - window_integral(time, current, start, end)) / (after - before)


def cell_timing(table, units):
    """Delays, feedthrough charges and current of one cell weight from skew.sp's table.

    Each delay is the mean of the equal-area delays of the two channel
    currents, counted from the clock edge, for each direction and hold. The
    drain's current less its channel current is the charge fed through from
    the gates, counted positive against the step, on the side that the cell
    joins (on) and on the one it leaves (off), each the mean over the steps.
    """
    cell = SKEW_CELLS[units]
    time = table["time"]
    channel = {"p": table[f"cp{cell}"], "n": table[f"cn{cell}"]}
    drain = {"p": table[f"dp{cell}"], "n": table[f"dn{cell}"]}
    found, on, off = {}, [], []
    for edge, direction, hold in SKEW_STEPS:
        start, end = edge + SKEW_WINDOW[0], edge + SKEW_WINDOW[1]
        join, leave = ("p", "n") if direction == "up" else ("n", "p")
        on.append(window_integral(time, channel[join] - drain[join], start, end))
        off.append(window_integral(time, drain[leave] - channel[leave], start, end))
        delays = [equal_area_delay(time, channel[side], start, end) for side in "pn"]
        found[f"delay_{direction}_{units}_h{hold}_ps"] = 1e12 * (np.mean(delays) - edge)
    found[f"feedthrough_on_{units}_fc"] = 1e15 * np.mean(on)
    found[f"feedthrough_off_{units}_fc"] = 1e15 * np.mean(off)
    on_time = SKEW_STEPS[0][0] + SKEW_WINDOW[1]
    found[f"current_{units}_ua"] = 1e6 * float(np.interp(on_time, time, channel["p"]))
    return found


def skew_figures(path):
    columns = [f"{kind}{SKEW_CELLS[units]}" for units in WEIGHTS for kind in ("cp", "cn", "dp", "dn")]
    table = read_table(path, columns)
    found = {}
    for units in WEIGHTS:
        found.update(cell_timing(table, units))
    return found


def check_log(text, source):
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise MeasureError(f"{source}: {line.strip()}")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def unit_names(netlist):
    """Node and device paths of the 1-unit cell's unit, extracted or schematic array."""
    if re.search(r"(?im)^xcas_t15_0\s", netlist):
        return {"@UNIT_MID@": "xarray.mid_t15_0",
                "@UNIT_CAS@": "n.xarray.xcas_t15_0.nsg13_lv_nmos",
                "@UNIT_SRC@": "n.xarray.xsrc_t15_0.nsg13_lv_nmos"}
    match = re.search(r"(?im)^(xu_r\d+_c\d+)\s+t15\s", netlist)
    if not match:
        raise MeasureError("the netlist holds no unit of cell T15")
    unit = match[1].lower()
    return {"@UNIT_MID@": f"xarray.{unit}.mid",
            "@UNIT_CAS@": f"n.xarray.{unit}.xmcas.nsg13_lv_nmos",
            "@UNIT_SRC@": f"n.xarray.{unit}.xmsrc.nsg13_lv_nmos"}


def source_area(netlist):
    """W and L of one unit's current source, from the extracted or schematic netlist."""
    match = re.search(r"(?im)^x(?:src_t15_0|msrc)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s.*?\bw=(\S+)\s+l=(\S+)", netlist)
    if not match:
        raise MeasureError("the netlist holds no unit source device")
    return number(match[1]), number(match[2])


def deck(template, folder, name, header, netlist, hi, tokens):
    """A run deck: title, the kit header and cells, the template's body, the range."""
    with open(os.path.join(ROOT, "benches", "model", template)) as handle:
        title, body = handle.read().split("\n", 1)
    for token, value in tokens.items():
        body = body.replace(token, value)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n.param hi={hi}\n.end\n")
    return path


def simulate(path, folder):
    """Run one deck in folder; the log is returned after its checks."""
    log = path[:-3] + ".log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    source = os.path.basename(log)
    if done.returncode != 0:
        raise MeasureError(f"{source}: ngspice exit code {done.returncode}")
    check_log(text, source)
    return text


def run_all(jobs, workers=2):
    """Run (deck, folder) jobs, at most two ngspice processes at a time."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: simulate(*job), jobs))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def kit_mismatch(pdk_root):
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"kit mismatch parameters: {error}") from None
    found = {}
    for key in ("delvto", "factuo", "dw", "dl"):
        match = re.search(rf"(?im)^\.param\s+sg13g2_lv_nmos_{key}_mm\s*=\s*(\S+)", text)
        if not match:
            raise MeasureError(f"kit mismatch parameters: no sg13g2_lv_nmos_{key}_mm")
        found[key] = number(match[1])
    return found


def sigma_unit(gm_over_id, width, length, mismatch):
    """Relative sigma of one unit's current from the kit's Pelgrom terms at its gm/Id."""
    area = width * length * 1e12
    sigma_vt = mismatch["delvto"] / math.sqrt(area)
    sigma_beta = mismatch["factuo"] / math.sqrt(area)
    return math.sqrt((gm_over_id * sigma_vt) ** 2 + sigma_beta ** 2
                     + (mismatch["dw"] / width) ** 2 + (mismatch["dl"] / length) ** 2)


def parameters(cells, skew, vdd, temperature, area, mismatch):
    """The model's parameters of one range from the two block runs' figures."""
    i_unit = (cells["i_p_a"] + cells["i_n_a"]) / 255
    if i_unit <= 0.0:
        raise MeasureError("cells: no output current")
    kelvin = temperature + 273.15
    check_density = cells["noise_check_v"] ** 2 / (CHECK_BAND[1] - CHECK_BAND[0])
    check_ratio = check_density / (4.0 * BOLTZMANN * kelvin * cells["r_check_ohm"])
    if not 0.5 < check_ratio < 2.0:
        raise MeasureError(f"cells: the rppd termination's .noise is {check_ratio:.3g} of 4kTR")

    def switch(prefix, units):
        return {key: cells[f"{prefix}_{key}_s"] / units for key in ("gm", "gmb", "gds")}

    weights = [16] * 15 + [1, 2, 4, 8]
    delay_up = [[1e-12 * skew[f"delay_up_{units}_h{hold}_ps"] for hold in HOLDS] for units in weights]
    delay_down = [[1e-12 * skew[f"delay_down_{units}_h{hold}_ps"] for hold in HOLDS] for units in weights]
    feedthrough_on = [1e-15 * skew[f"feedthrough_on_{units}_fc"] for units in weights]
    feedthrough_off = [1e-15 * skew[f"feedthrough_off_{units}_fc"] for units in weights]

    return {
        "i_unit": i_unit,
        "r_load": [(vdd - cells["v_outp_v"]) / cells["i_p_a"], (vdd - cells["v_outn_v"]) / cells["i_n_a"]],
        "c_out": [cells["c_outp_f"], cells["c_outn_f"]],
        "gm_cas": cells["cas_gm_s"], "gmb_cas": cells["cas_gmb_s"], "gds_cas": cells["cas_gds_s"],
        "gds_src": cells["src_gds_s"],
        "c_mid": cells["c_mid_f"],
        "c_tail": [cells["c_t0_f"]] * 15 + [cells["c_t15_f"], cells["c_t16_f"], cells["c_t17_f"], cells["c_t18_f"]],
        "switch_unary": switch("sw16", 16),
        "switch_binary": switch("sw1", 1),
        "delay_holds": HOLDS,
        "delay_up": delay_up,
        "delay_down": delay_down,
        "feedthrough_on": feedthrough_on,
        "feedthrough_off": feedthrough_off,
        "sigma_u": sigma_unit(cells["src_gm_s"] / cells["src_id_a"], area[0], area[1], mismatch),
        "noise_density": cells["noise_total_v"] ** 2 / (NOISE_BAND[1] - NOISE_BAND[0]),
        "rppd_noise_ratio": check_ratio,
        "cell_currents_ua": {units: skew[f"current_{units}_ua"] for units in WEIGHTS},
    }


def block_runs(folder, header, netlist_path, ranges, vdd, temperature, pdk_root):
    """Cells and skew decks for each range, two at a time. Returns {hi: parameters}."""
    with open(netlist_path) as handle:
        netlist = handle.read()
    tokens = unit_names(netlist)
    area = source_area(netlist)
    mismatch = kit_mismatch(pdk_root)
    # the long skew runs first, so that the short cells runs fill in behind them
    jobs, names = [], []
    for template in ("skew.sp", "cells.sp"):
        for hi in ranges:
            name = f"{template[:-3]}_hi{hi}.sp"
            data = os.path.join(folder, f"{template[:-3]}_hi{hi}.dat")
            if os.path.exists(data):
                os.remove(data)
            jobs.append((deck(template, folder, name, header, netlist_path, hi,
                              dict(tokens, **{"@DATA@": os.path.basename(data)})), folder))
            names.append((hi, template, name, data))
    logs = run_all(jobs)
    results = {}
    for (hi, template, name, data), text in zip(names, logs):
        found = parse(text, CELLS_FIGURES, name) if template == "cells.sp" else skew_figures(data)
        results.setdefault(hi, {})[template] = found
    return {hi: parameters(found["cells.sp"], found["skew.sp"], vdd, temperature, area, mismatch)
            for hi, found in results.items()}
