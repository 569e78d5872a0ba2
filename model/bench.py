# ------------------------------------------------------------------------------
# bench.py  model bench: block runs, model figures, transistor tone
# ------------------------------------------------------------------------------

import csv
import json
import os
import resource
import sys

import numpy as np

from measure import schedule
from measure.spectrum import excess_agreement_db, excess_spur_dbc, sfdr_dbc
from measure.waveform import MeasureError, report, run_dir
from model import blocks, spectra, statespace
from model.dac import Model

RECORD = 4096
SAMPLE_RATE = 1.0 / schedule.PERIOD
TONE_NYQUIST = schedule.TONE_SAMPLES // 2
RANGES = {0: "lo", 1: "hi"}
BITS = 8
UNITS = 2 ** BITS - 1
PAIR_SPACING_HZ = (1e6, 2e6)
PAIR_COUNT = 64
SWEEP_COLUMNS = ["hi", "dem", "tones", "cycles", "cycles_second", "frequency_hz", "sfdr_dbc", "sndr_db", "imd3_dbc"]


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def full_scale_tone(cycles, samples=RECORD):
    return schedule.tone_codes(samples=samples, cycles=cycles)


def short_tone(model, cycles=schedule.TONE_CYCLES):
    """The model's tone of cycles in 64 on the tone bench's grid."""
    codes = schedule.tone_codes(cycles=cycles)
    record = model.waveform(codes, schedule.GRID_POINTS)
    return codes, record, sfdr_dbc(record, cycles, TONE_NYQUIST), \
        excess_spur_dbc(record, codes, cycles, TONE_NYQUIST, schedule.GRID_POINTS)


def largest_added_spur(record, reference, tone_bin, nyquist_bin):
    """Largest bin of record less reference, DC and the tone bin left out, in dBc of reference's tone.

    A common delay moves only the tone bin, so it is no spur.
    """
    difference = np.abs(np.fft.rfft(np.asarray(record) - np.asarray(reference)))
    difference[tone_bin] = 0.0
    difference = difference[1:nyquist_bin + 1]
    tone = np.abs(np.fft.rfft(reference))[tone_bin]
    return 20.0 * np.log10(max(difference.max(), tone * 1e-15) / tone)


def tone_pairs():
    """The two-tone records' cycle counts, centres stepped up to fu/3."""
    spacing = (int(np.ceil(PAIR_SPACING_HZ[0] * RECORD / SAMPLE_RATE)),
               int(np.floor(PAIR_SPACING_HZ[1] * RECORD / SAMPLE_RATE)))
    return spectra.tone_pairs(RECORD, RECORD // 3, spacing, PAIR_COUNT)


def sweep(parameters, cycles_list, pairs):
    """SFDR and SNDR of coherent 4096-sample tones and IMD3 of tone pairs, one value a period, DEM off and on."""
    rows = []
    model = Model(parameters, schedule.PERIOD)
    for dem in (0, 1):
        for cycles in cycles_list:
            record = model.period_means(full_scale_tone(cycles), dem=bool(dem))
            rows.append({"dem": dem, "tones": 1, "cycles": cycles, "cycles_second": None,
                         "frequency_hz": cycles * SAMPLE_RATE / RECORD,
                         "sfdr_dbc": sfdr_dbc(record, cycles, RECORD // 2),
                         "sndr_db": spectra.sndr_db(record, cycles, RECORD // 2), "imd3_dbc": None})
        for low, high in pairs:
            record = model.period_means(spectra.two_tone_codes(RECORD, low, high), dem=bool(dem))
            rows.append({"dem": dem, "tones": 2, "cycles": low, "cycles_second": high,
                         "frequency_hz": 0.5 * (low + high) * SAMPLE_RATE / RECORD,
                         "sfdr_dbc": None, "sndr_db": None, "imd3_dbc": spectra.imd3_dbc(record, low, high)})
    return rows


def stretch_figures(rows):
    """Worst SFDR with DEM on and off, DEM's gain on the worst SFDR, worst SNDR and worst IMD3, over the rows given."""
    tones = [row for row in rows if row["tones"] == 1]
    shuffled = [row["sfdr_dbc"] for row in tones if row["dem"]]
    plain = [row["sfdr_dbc"] for row in tones if not row["dem"]]
    if not shuffled or not plain:
        raise MeasureError("the sweep holds no tone with DEM on or none with DEM off")
    pairs = [row for row in rows if row["tones"] == 2]
    if {row["dem"] for row in pairs} != {0, 1}:
        raise MeasureError("the sweep lacks tone pairs with DEM on or off")
    return {"sfdr_dem_dbc": min(shuffled),
            "sfdr_dem_off_dbc": min(plain),
            "dem_gain_db": min(shuffled) - min(plain),
            "sndr_db": min(row["sndr_db"] for row in tones),
            "imd3_dbc": max(row["imd3_dbc"] for row in pairs)}


def ideal_imd3_dbc(pairs):
    """Worst IMD3 of the pairs' codes themselves, the ideal 8-bit converter's."""
    return max(spectra.imd3_dbc(spectra.two_tone_codes(RECORD, low, high), low, high) for low, high in pairs)


def full_scale_amplitude(parameters):
    """Peak of v(OUTN) - v(OUTP) on a full-scale tone, 255 units through the mean load."""
    return UNITS * parameters["i_unit"] * float(np.mean(parameters["r_load"]))


def noise_figures(found):
    """Noise density of each range against its full-scale tone, the worse of them, and the 8-bit floor."""
    figures = {f"nsd_{RANGES[hi]}_dbc_hz": spectra.density_dbc_hz(parameters["noise_density"],
                                                                   full_scale_amplitude(parameters))
               for hi, parameters in found.items()}
    if len(found) == 2:
        figures["nsd_dbc_hz"] = max(figures.values())
    figures["nsd_quantization_dbc_hz"] = spectra.quantization_density_dbc_hz(BITS, SAMPLE_RATE)
    return figures


def skew_cost(parameters, cycles_list):
    """Largest spur that the cells' skew adds, on the short tone and over the sweep."""
    flags = dict(mismatch=False, noise=False)
    skewed = Model(parameters, schedule.PERIOD, skew=True, **flags)
    aligned = Model(parameters, schedule.PERIOD, skew=False, **flags)
    codes = schedule.tone_codes()
    short = largest_added_spur(skewed.waveform(codes, schedule.GRID_POINTS),
                               aligned.waveform(codes, schedule.GRID_POINTS), schedule.TONE_CYCLES, TONE_NYQUIST)
    worst = max(largest_added_spur(skewed.period_means(full_scale_tone(cycles)),
                                   aligned.period_means(full_scale_tone(cycles)), cycles, RECORD // 2)
                for cycles in cycles_list)
    return short, worst


def parameter_figures(hi, parameters):
    p, name = parameters, RANGES[hi]
    delays = np.array([p["delay_up"], p["delay_down"]]).reshape(2, len(p["delay_up"]), len(p["delay_holds"]))
    long_hold = delays[:, :, -1]
    return {
        f"i_unit_{name}_ua": 1e6 * p["i_unit"],
        f"r_unit_{name}_mohm": 1e-6 * statespace_unit_resistance(p),
        f"r_load_{name}_ohm": p["r_load"][0],
        f"c_out_{name}_pf": 1e12 * p["c_out"][0],
        f"c_tail_unit_{name}_ff": 1e15 * p["c_tail"][15],
        f"c_tail_unary_{name}_ff": 1e15 * p["c_tail"][0],
        f"c_mid_{name}_ff": 1e15 * p["c_mid"],
        f"sigma_u_{name}_pct": 100.0 * p["sigma_u"],
        f"delay_unary_{name}_ps": 1e12 * 0.5 * (long_hold[0, 0] + long_hold[1, 0]),
        f"skew_{name}_ps": 1e12 * np.ptp(long_hold),
        f"hold_shift_unary_{name}_ps": 1e12 * np.mean(delays[:, 0, -1] - delays[:, 0, 0]),
        f"feedthrough_fs_{name}_pvs": 1e12 * p["r_load"][0] * sum(p["feedthrough_on"] + p["feedthrough_off"]) / 2,
        f"noise_density_{name}_nv_rthz": 1e9 * np.sqrt(p["noise_density"]),
        f"rppd_noise_ratio_{name}": p["rppd_noise_ratio"],
    }


def statespace_unit_resistance(p):
    """R_unit of one unit behind a 1-unit switch."""
    cell = {"gm_cas": p["gm_cas"], "gmb_cas": p["gmb_cas"], "gds_cas": p["gds_cas"], "gds_src": p["gds_src"],
            "gm_sw": p["switch_binary"]["gm"], "gmb_sw": p["switch_binary"]["gmb"], "gds_sw": p["switch_binary"]["gds"]}
    return 1.0 / statespace.unit_conductance(cell)


def write_tone(folder, hi, record):
    time = schedule.PERIOD * np.arange(len(record)) / schedule.GRID_POINTS
    with open(os.path.join(folder, f"model_tone_hi{hi}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "differential_v"])
        writer.writerows((f"{t:.6e}", f"{v:.9e}") for t, v in zip(time, record))


def write_sweep(folder, rows):
    """One line a record. A figure that a record does not give is left empty."""
    def field(value, form):
        return "" if value is None else format(value, form)

    with open(os.path.join(folder, "model_sweep.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_COLUMNS)
        for row in rows:
            writer.writerow([row["hi"], row["dem"], row["tones"], row["cycles"], field(row["cycles_second"], "d"),
                             f"{row['frequency_hz']:.6e}", field(row["sfdr_dbc"], ".3f"),
                             field(row["sndr_db"], ".3f"), field(row["imd3_dbc"], ".3f")])


def main():
    folder = run_dir()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    pdk_root = environment("PDK_ROOT") if os.environ.get("PDK_ROOT") else "/opt/pdk"
    given = os.environ.get("SIGNOFF_HI", "")
    ranges = [int(float(given))] if given else [0, 1]
    # the transistor tone is compared at the typical corner alone
    compare = bool(given) and environment("SIGNOFF_PROCESS") == "tt"

    # one case of make model
    case = os.environ.get("MODEL_CASE_FIN", "")
    if case:
        from model.case import case_cycles
        cycles = case_cycles(case)
        ranges = [{"lo": 0, "hi": 1}[os.environ.get("MODEL_CASE_RANGE", "hi")]]

    found = blocks.block_runs(folder, header, netlist, ranges, vdd, temperature, pdk_root)
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump({RANGES[hi]: parameters for hi, parameters in found.items()}, handle, indent=1)

    figures = {}
    for hi, parameters in found.items():
        figures.update(parameter_figures(hi, parameters))

    if case:
        hi = ranges[0]
        dem = os.environ.get("MODEL_CASE_DEM", "off") == "on"
        record = Model(found[hi], schedule.PERIOD).period_means(full_scale_tone(cycles), dem=dem)
        figures.update({"case_frequency_mhz": 1e-6 * cycles * SAMPLE_RATE / RECORD, "case_cycles": cycles,
                        "case_sfdr_dbc": sfdr_dbc(record, cycles, RECORD // 2),
                        "case_sndr_db": spectra.sndr_db(record, cycles, RECORD // 2)})
        report(figures)
        return

    # short tone against the transistors, no mismatch and no noise as on the tone bench
    for hi, parameters in found.items():
        nominal = Model(parameters, schedule.PERIOD, mismatch=False, noise=False)
        codes, record, sfdr, excess = short_tone(nominal)
        write_tone(folder, hi, record)
        figures[f"model_sfdr_{RANGES[hi]}_dbc"] = sfdr
        figures[f"model_excess_spur_{RANGES[hi]}_dbc"] = excess

    if compare:
        figures.update(agreement(folder, header, netlist, ranges[0], figures, found[ranges[0]]))
        finish(figures)
        return

    cycles_list = spectra.odd_primes(RECORD // 3)
    pairs = tone_pairs()
    rows = []
    for hi, parameters in found.items():
        rows += [dict(row, hi=hi) for row in sweep(parameters, cycles_list, pairs)]
        short, worst = skew_cost(parameters, cycles_list)
        figures[f"skew_spur_tone_{RANGES[hi]}_dbc"] = short
        figures[f"skew_spur_sweep_{RANGES[hi]}_dbc"] = worst
    write_sweep(folder, rows)
    for hi in found:
        own = stretch_figures([row for row in rows if row["hi"] == hi])
        figures.update({"_".join([name.rsplit("_", 1)[0], RANGES[hi], name.rsplit("_", 1)[1]]): value
                        for name, value in own.items()})
    if len(found) == 2:
        figures.update(stretch_figures(rows))
    figures["imd3_ideal_dbc"] = ideal_imd3_dbc(pairs)
    figures.update(noise_figures(found))

    finish(figures)


def agreement(folder, header, netlist, hi, figures, parameters):
    """The transistor tones of range hi against the model's, DEM off.

    agreement_db compares SFDR on the 5-in-64 tone. excess_agreement_db
    compares the excess error's spectra bin by bin on the 5-in-64 and
    21-in-64 tones, over the bins within 10 dB of the transistors' largest
    excess spur.
    """
    from model.tone import transistor_tones
    tones = transistor_tones(folder, header, netlist, hi)
    nominal = Model(parameters, schedule.PERIOD, mismatch=False, noise=False)
    name = RANGES[hi]

    found = {}
    for cycles, (transistor, measured) in tones.items():
        codes, record, _, excess = short_tone(nominal, cycles)
        difference, bins = excess_agreement_db(record, measured, codes, cycles, TONE_NYQUIST, schedule.GRID_POINTS)
        write_grid_record(os.path.join(folder, f"transistor_tone_{cycles}_hi{hi}.csv"), measured)
        write_grid_record(os.path.join(folder, f"model_tone_{cycles}_hi{hi}.csv"), record)
        found[f"model_excess_spur_{cycles}_{name}_dbc"] = excess
        found[f"transistor_excess_spur_{cycles}_dbc"] = transistor["excess_spur_dbc"]
        found[f"excess_agreement_{cycles}_db"] = difference
        found[f"excess_agreement_{cycles}_bins"] = len(bins)

    transistor = tones[schedule.TONE_CYCLES][0]
    found.update({
        "transistor_sfdr_dbc": transistor["sfdr_dbc"],
        "transistor_excess_spur_dbc": transistor["excess_spur_dbc"],
        "agreement_db": abs(figures[f"model_sfdr_{name}_dbc"] - transistor["sfdr_dbc"]),
        "excess_agreement_db": max(found[f"excess_agreement_{cycles}_db"] for cycles in tones),
    })
    return found


def write_grid_record(path, record):
    time = schedule.PERIOD * np.arange(len(record)) / schedule.GRID_POINTS
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "differential_v"])
        writer.writerows((f"{t:.6e}", f"{v:.9e}") for t, v in zip(time, record))


def finish(figures):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print("noise: an estimate from .noise, since ngspice has no periodic noise analysis")
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")
