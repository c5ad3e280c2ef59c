# ------------------------------------------------------------------
# modelbench.py  Verilog-A model fitted and compared with transistors
# ------------------------------------------------------------------
"""Run as `python3 -m haylet.modelbench` from the project root.

The OTA, the passives and the filter are simulated on the netlist
that the sign-off run supplies, in the mode of SIGNOFF_SEL_5K, the
model is fitted to them, and the model's own ac, THD, noise and avdd
rejection are run through the compiled Verilog-A. The decks are the
files in benches/model, each filled with its includes and parameters.
"""

import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

from haylet import loopbench, modelfit, spectrum, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = pathlib.Path("build/model/haylet_filter.osdi")
OTA = "haylet_ota"
INTEG_B = "haylet_integ_b"

TONE_HZ = 1e3
SOURCE_PEAK_V = 0.25
RIPPLE_SEED = 11
BENCH_LOAD_F = 5e-12
TIMEOUT_S = 3600

GATE_ORDER = 5
OUTPUT_ORDER = 5
NOISE_BAND_HZ = (10.0, 100e3)
CM_GAP_SPAN = 3.0

# Unit counts of the circuit, per side
COUNTS = {"r1_units": 10, "r2_units": 10, "r3_units": 10, "rq_units": 7, "c_units": 20,
          "c_added_units": 20}
MILLER_UNITS = 3

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    """A netlist that can't be edited, or a simulation that failed."""


# ------------------------------------------------------------------
# Netlist edits
# ------------------------------------------------------------------
def split_ota(netlist):
    """Copy of the OTA whose first-stage nodes and second-stage gates are ports.

    The copy, haylet_ota_split, adds the ports g1 g2 gate1 gate2. The
    gates of the second-stage devices (the MOSFETs on g1 and g2 whose
    drains are the outputs) move to gate1 and gate2.
    """
    lines = loopbench._logical_lines(netlist)
    subcircuits = loopbench._subcircuits(lines)
    if OTA not in subcircuits:
        raise BenchError(f"no subcircuit {OTA} in the netlist")
    ports, body = subcircuits[OTA]
    for net in ("g1", "g2", "gate1", "gate2"):
        if net in ports:
            raise BenchError(f"{OTA} already has a port {net}")

    moved = {"g1": 0, "g2": 0}
    out = [f".subckt haylet_ota_split {' '.join(ports)} g1 g2 gate1 gate2"]
    for line in body:
        words = line.split()
        lower = [word.lower() for word in words]
        if (len(words) > 5 and lower[0][0] in "xm" and re.search(r"[np]fet", line.lower())
                and lower[2] in moved and lower[1] in ("outp", "outn")):
            moved[lower[2]] += 1
            words[2] = "gate1" if lower[2] == "g1" else "gate2"
            line = " ".join(words)
        out.append(line)
    out.append(".ends haylet_ota_split")
    if moved != {"g1": 1, "g2": 1}:
        raise BenchError(f"second-stage gates found {moved}, one on each of g1 and g2 expected")
    return "\n".join(out) + "\n"


def mismatch_header(text, seed):
    """The corner header with mismatch on and a fixed seed."""
    if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", text, re.MULTILINE):
        raise BenchError("header has no MC_MM_SWITCH=0 line")
    text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text,
                  flags=re.MULTILINE)
    text = re.sub(r"^\.option seed=.*$", "", text, flags=re.MULTILINE, count=0)
    return text + f"\n.option seed={seed}\n"


# ------------------------------------------------------------------
# Deck filling
# ------------------------------------------------------------------
def include(path):
    return f".include {path}"


def param(name, value):
    return f".param {name} = {value:.12g}"


def fill(deck, lines):
    """Text of a deck file with lines written after its title and opening comments."""
    text = pathlib.Path(deck).read_text().splitlines()
    if not text or not text[0].strip() or text[0].lstrip()[:1] in ("*", "."):
        raise BenchError(f"{deck} has no title line")
    at = 1
    while at < len(text) and text[at].startswith("*"):
        at += 1
    return "\n".join(text[:at] + [""] + list(lines) + text[at:]) + "\n"


def has_subcircuit(text, name):
    return re.search(rf"^\s*\.subckt\s+{re.escape(name)}(\s|$)", text,
                     re.IGNORECASE | re.MULTILINE) is not None


def transistor_filter(header, netlist, sel_5k):
    """Fill lines of a filter deck on transistors.

    Integrator B comes from its schematic unless the netlist already
    holds it, as it does once it is a listed cell.
    """
    lines = [include(header), include(netlist)]
    if not has_subcircuit(pathlib.Path(netlist).read_text(), INTEG_B):
        lines.append(include(ROOT / "cells" / f"{INTEG_B}.spice"))
    lines += [include(ROOT / "cells" / "haylet_filter.spice"),
              include(ROOT / "benches" / "haylet_on.inc"),
              include(DECKS / "filter_transistors.inc"),
              param("sel_5k", sel_5k)]
    return lines


def model_filter(osdi, params):
    return model_lines(osdi, [model_card("haylet_model", "haylet_filter_model", params)],
                       params["vsupply"]) + [include(DECKS / "filter_model.inc")]


def model_lines(osdi, cards, vdd):
    return [".control", f"pre_osdi {osdi}", ".endc"] + list(cards) + [param("vdd", vdd)]


def tone(peak, frequency):
    return [param("tone_peak", peak), param("tone_hz", frequency)]


OTA_KEYS = ["itail", "nut", "go1", "c1", "cc", "rz", "c2", "cgd",
            "gate_1", "gate_2", "gate_3", "gate_4", "gate_5",
            "out_1", "out_2", "out_3", "out_4", "out_5", "gm_cm",
            "noise_white", "noise_flicker", "vsupply",
            "supply_g_p", "supply_g_n", "supply_c_p", "supply_c_n"]
MODEL_KEYS = {
    "haylet_ota_model": OTA_KEYS,
    "haylet_filter_model": OTA_KEYS + ["r_unit", "c_unit"] + list(COUNTS) + ["sel_5k"],
}


def model_card(name, module, params):
    keys = MODEL_KEYS[module]
    values = " ".join(f"{key}={params[key]:.12g}" for key in keys)
    return f".model {name} {module} {values}"


def model_ota_cards(params):
    """The quiet model OTA, and one copy with a unit avdd conductance on each half."""
    quiet = dict(params, supply_g_p=0.0, supply_g_n=0.0, supply_c_p=0.0, supply_c_n=0.0)
    return [model_card("ota_quiet", "haylet_ota_model", quiet),
            model_card("ota_half_p", "haylet_ota_model", dict(quiet, supply_g_p=1.0)),
            model_card("ota_half_n", "haylet_ota_model", dict(quiet, supply_g_n=1.0))]


# ------------------------------------------------------------------
# Running
# ------------------------------------------------------------------
def simulate(folder, name, text):
    """Run one deck in its own folder under folder; return its log, or raise on any error."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    deck = run / f"{name}.sp"
    deck.write_text(text)
    log = run / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=TIMEOUT_S, check=False)
    output = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck.name}, see {log}")
    return output


def figure(log, name, count=1):
    """The numbers printed after `name =` in a log."""
    match = re.search(rf"^{re.escape(name)} = (.+)$", log, re.MULTILINE)
    if not match:
        raise BenchError(f"no {name} in the log")
    try:
        values = [float(word) for word in match.group(1).split()]
    except ValueError:
        raise BenchError(f"{name} is not a number: {match.group(1)}") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{name} holds {match.group(1)}, {count} finite numbers expected")
    return values[0] if count == 1 else values


def complex_record(path, names):
    record = waveform.read_wrdata(path, list(names))
    return record["time"], record[names[0]] + 1j * record[names[1]]


def thd_figures(path, frequency=TONE_HZ):
    """THD in dB and output Vpp over the last 2 ms of a transient record."""
    periods = int(round(2e-3 * frequency))
    if abs(periods - 2e-3 * frequency) > 1e-9 * periods:
        raise BenchError(f"{frequency:g} Hz has no whole number of periods in 2 ms")
    record = waveform.read_wrdata(path, ["vod"])
    return (spectrum.thd_db(record["time"], record["vod"], frequency, periods=periods),
            2.0 * spectrum.tone_amplitude(record["time"], record["vod"], frequency,
                                          periods=periods))


# ------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------
def fit_ota(folder, log):
    """Model parameters of the OTA and the passives from the OTA decks."""
    params = {}
    params["r_unit"] = figure(log, "r_unit_ohm")
    params["rz"] = figure(log, "rz_ohm")
    params["c_unit"] = figure(log, "c_unit_f")
    params["cc"] = MILLER_UNITS * params["c_unit"]

    sweeps = waveform.read_wrdata(folder / "ota_sweep" / "sweeps.dat",
                                  ["pair_v", "pair_i", "gate_v", "gate_i", "out_v", "out_i"])
    itail, nut, _, pair_residual = modelfit.fit_tanh(sweeps["pair_v"], sweeps["pair_i"])
    params["itail"], params["nut"] = itail, nut

    gate_poly, gate_residual = modelfit.fit_polynomial(sweeps["gate_v"], sweeps["gate_i"],
                                                       GATE_ORDER)
    out_poly, out_residual = modelfit.fit_polynomial(sweeps["out_v"], sweeps["out_i"],
                                                     OUTPUT_ORDER)
    for k in range(1, 6):
        params[f"gate_{k}"] = float(gate_poly[k]) if k <= GATE_ORDER else 0.0
        params[f"out_{k}"] = float(out_poly[k]) if k <= OUTPUT_ORDER else 0.0

    frequency, response = complex_record(folder / "ota_loop" / "openloop.dat", ["a_re", "a_im"])
    gm_half = itail / (4.0 * nut)
    go1, c1, c2, cgd, loop_residual = modelfit.fit_open_loop(
        frequency, response, gm_half, params["cc"], params["rz"], params["gate_1"],
        params["out_1"], BENCH_LOAD_F)
    params["go1"], params["c1"], params["c2"], params["cgd"] = go1, c1, c2, cgd

    # common-mode loop, to the bandwidth from vcm to the output common mode
    cm_frequency, cm_response = complex_record(folder / "ota_loop" / "cm.dat",
                                               ["cm_re", "cm_im"])
    gm_cm, cm_bandwidth = modelfit.fit_common_mode(
        cm_frequency, cm_response, go1, c1, params["cc"], params["rz"], params["gate_1"],
        params["out_1"], c2 + BENCH_LOAD_F, cgd)
    params["gm_cm"] = gm_cm

    noise = waveform.read_wrdata(folder / "ota_loop" / "noise.dat", ["inoise_spectrum"])
    band = (noise["time"] >= NOISE_BAND_HZ[0]) & (noise["time"] <= NOISE_BAND_HZ[1])
    white, flicker, corner = modelfit.fit_noise(noise["time"][band],
                                                noise["inoise_spectrum"][band])
    params["noise_white"], params["noise_flicker"] = white, flicker

    figures = {
        "ota_a0_db": 20.0 * math.log10(modelfit.dc_gain(response)),
        "ota_gbw_mhz": modelfit.unity_frequency(frequency, response) / 1e6,
        "pair_itail_ua": itail * 1e6,
        "pair_nut_mv": nut * 1e3,
        "pair_fit_residual_pct": pair_residual * 100.0,
        "gm2_us": -params["gate_1"] * 1e6,
        "gm2_fit_residual_pct": gate_residual * 100.0,
        "go2_us": -params["out_1"] * 1e6,
        "go2_fit_residual_pct": out_residual * 100.0,
        "openloop_fit_residual": loop_residual,
        "c1_pf": c1 * 1e12,
        "cm_bw_transistor_khz": cm_bandwidth / 1e3,
        "gm_cm_us": gm_cm * 1e6,
        "gm_cm_over_pair": gm_cm / (2.0 * gm_half),
        "noise_white_nv": math.sqrt(white) * 1e9,
        "flicker_corner_hz": corner,
        "r_unit_kohm": params["r_unit"] / 1e3,
        "rz_kohm": params["rz"] / 1e3,
        "c_unit_pf": params["c_unit"] * 1e12,
    }
    return params, figures


def common_mode_check(folder):
    """The model OTA's common-mode bandwidth and its gap to the transistors' over the band."""
    frequency, transistor = complex_record(folder / "ota_loop" / "cm.dat", ["cm_re", "cm_im"])
    model_frequency, model = complex_record(folder / "model_ota" / "cm.dat", ["cm_re", "cm_im"])
    if model_frequency.shape != frequency.shape or not all(model_frequency == frequency):
        raise BenchError("model and transistor common-mode runs have different points")
    model_bandwidth = modelfit.bandwidth(frequency, model)
    upto = CM_GAP_SPAN * modelfit.bandwidth(frequency, transistor)
    return {"cm_bw_model_khz": model_bandwidth / 1e3,
            "cm_fit_gap_db": modelfit.response_gap_db(frequency, model, transistor, upto)}


def fit_supply(log_transistor, log_model):
    target = [complex(*figure(log_transistor, "ripple_p", 2)),
              complex(*figure(log_transistor, "ripple_n", 2))]
    from_p = figure(log_model, "from_p", 4)
    from_n = figure(log_model, "from_n", 4)
    transfer = [[complex(from_p[0], from_p[1]), complex(from_n[0], from_n[1])],
                [complex(from_p[2], from_p[3]), complex(from_n[2], from_n[3])]]
    frequency = figure(log_transistor, "ripple_hz")
    if not math.isclose(frequency, figure(log_model, "ripple_hz"), rel_tol=1e-9):
        raise BenchError("model and transistor ripple runs are at different frequencies")
    (g_p, c_p), (g_n, c_n) = modelfit.fit_supply(transfer, target, frequency)
    rejection = -20.0 * math.log10(abs(target[0] - target[1]))
    return {"supply_g_p": g_p, "supply_c_p": c_p, "supply_g_n": g_n, "supply_c_n": c_n}, rejection


# ------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------
def run_transistor_filter(folder, header, mismatched, netlist, sel_5k):
    """f3db in Hz, THD in dB, output Vpp, noise in uVrms and avdd rejection in dB."""
    lines = transistor_filter(header, netlist, sel_5k)
    ac_log = simulate(folder, "filter_ac", fill(DECKS / "filter_ac.sp", lines))
    simulate(folder, "filter_thd",
             fill(DECKS / "filter_thd.sp", lines + tone(SOURCE_PEAK_V, TONE_HZ)))
    noise_log = simulate(folder, "filter_noise", fill(DECKS / "filter_noise.sp", lines))
    psrr_log = simulate(folder, "filter_psrr",
                        fill(DECKS / "filter_psrr.sp",
                             transistor_filter(mismatched, netlist, sel_5k)))
    thd, vpp = thd_figures(folder / "filter_thd" / "thd.dat")
    return (figure(ac_log, "f3db_hz"), thd, vpp, figure(noise_log, "vn_uvrms"),
            figure(psrr_log, "psrr_db"))


def run_transistor_ota(folder, header, mismatched, netlist, sel_5k):
    lines = [include(header), include(netlist), param("sel_5k", sel_5k)]
    loop_log = simulate(folder, "ota_loop", fill(DECKS / "ota_loop.sp", lines))
    split = folder / "ota_split.spice"
    split.write_text(split_ota(pathlib.Path(netlist).read_text()))
    simulate(folder, "ota_sweep",
             fill(DECKS / "ota_sweep.sp",
                  lines + [include(split), param("vgate_hold", figure(loop_log, "vg0_v"))]))
    ripple_log = simulate(folder, "ota_ripple",
                          fill(DECKS / "ota_ripple.sp",
                               [include(mismatched), include(netlist), param("sel_5k", sel_5k)]))
    return loop_log, ripple_log


# ------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------
def model_ac(folder, osdi, params, name):
    """Model's f3db in Hz and gain at 1 kHz in dB."""
    log = simulate(folder, f"{name}_ac", fill(DECKS / "filter_ac.sp", model_filter(osdi, params)))
    return figure(log, "f3db_hz"), figure(log, "gain_1k_db")


def model_noise(folder, osdi, params, name):
    """Model's differential output noise from 20 Hz to 10 kHz in uVrms."""
    log = simulate(folder, f"{name}_noise",
                   fill(DECKS / "filter_noise.sp", model_filter(osdi, params)))
    return figure(log, "vn_uvrms")


def model_psrr(folder, osdi, params, name):
    """Model's avdd rejection at 10 kHz in dB."""
    log = simulate(folder, f"{name}_psrr",
                   fill(DECKS / "filter_psrr.sp", model_filter(osdi, params)))
    return figure(log, "psrr_db")


def model_thd(folder, osdi, params, name, peak=SOURCE_PEAK_V, frequency=TONE_HZ):
    """Model's THD in dB and output Vpp for a tone of peak volts a side."""
    simulate(folder, f"{name}_thd",
             fill(DECKS / "filter_thd.sp", model_filter(osdi, params) + tone(peak, frequency)))
    return thd_figures(folder / f"{name}_thd" / "thd.dat", frequency)


def osdi_path():
    path = (pathlib.Path.cwd() / OSDI).resolve()
    if not path.is_file():
        raise BenchError(f"{path} is missing, run make build")
    return path


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    sel_5k = loopbench.mode_from_environment()
    osdi = osdi_path()

    # The ripple runs on a copy of the corner header with mismatch on
    # and a fixed seed, because equal halves would reject avdd entirely.
    mismatched = folder / "header_mismatch.spice"
    mismatched.write_text(mismatch_header(header.read_text(), RIPPLE_SEED))

    # transistors, two ngspice runs at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        filter_job = pool.submit(run_transistor_filter, folder, header, mismatched, netlist,
                                 sel_5k)
        ota_job = pool.submit(run_transistor_ota, folder, header, mismatched, netlist, sel_5k)
        (f3db_transistor, thd_transistor, vpp_transistor, noise_transistor,
         psrr_transistor) = filter_job.result()
        ota_log, ripple_log = ota_job.result()

    # fit
    params, figures = fit_ota(folder, ota_log)
    params.update(COUNTS)
    params.update({"sel_5k": sel_5k, "vsupply": vdd, "supply_g_p": 0.0, "supply_g_n": 0.0,
                   "supply_c_p": 0.0, "supply_c_n": 0.0})
    model_ota_log = simulate(folder, "model_ota",
                             fill(DECKS / "model_ota.sp",
                                  model_lines(osdi, model_ota_cards(params), vdd)))
    supply, rejection = fit_supply(ripple_log, model_ota_log)
    params.update(supply)
    model_frequency, model_response = complex_record(folder / "model_ota" / "openloop.dat",
                                                     ["a_re", "a_im"])
    figures.update(common_mode_check(folder))
    (folder / "params.json").write_text(json.dumps(params, indent=2, sort_keys=True) + "\n")

    # model
    f3db_model, _ = model_ac(folder, osdi, params, "model")
    thd_model, vpp_model = model_thd(folder, osdi, params, "model")
    noise_model = model_noise(folder, osdi, params, "model")
    psrr_model = model_psrr(folder, osdi, params, "model")

    results = {
        "sel_5k": sel_5k,
        "f3db_error_pct": modelfit.error_pct(f3db_model, f3db_transistor),
        "f3db_transistor_khz": f3db_transistor / 1e3,
        "f3db_model_khz": f3db_model / 1e3,
        "thd_transistor_db": thd_transistor,
        "thd_model_db": thd_model,
        "thd_gap_db": thd_model - thd_transistor,
        "vout_pp_transistor_v": vpp_transistor,
        "vout_pp_model_v": vpp_model,
        "vn_transistor_uvrms": noise_transistor,
        "vn_model_uvrms": noise_model,
        "psrr_transistor_db": psrr_transistor,
        "psrr_model_db": psrr_model,
        "psrr_gap_db": psrr_model - psrr_transistor,
        "model_a0_db": 20.0 * math.log10(modelfit.dc_gain(model_response)),
        "model_gbw_mhz": modelfit.unity_frequency(model_frequency, model_response) / 1e6,
    }
    results.update(figures)
    results["ota_ripple_rejection_db"] = rejection
    for name, value in results.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, loopbench.BenchError, modelfit.FitError, waveform.WaveformError,
            spectrum.SpectrumError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
