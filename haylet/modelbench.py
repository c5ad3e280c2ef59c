# ------------------------------------------------------------------
# modelbench.py  Verilog-A model fitted and compared with transistors
# ------------------------------------------------------------------
"""Run as `python3 -m haylet.modelbench` from the project root.

The OTA, the passives and the filter are simulated on the netlist
that the sign-off run supplies, the model is fitted to them, and the
model's own ac and THD are run through the compiled Verilog-A.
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
OSDI = pathlib.Path("build/model/haylet_filter.osdi")
OTA = "haylet_ota"

TONE_HZ = 1e3
SOURCE_PEAK_V = 0.25
RIPPLE_HZ = 10e3
RIPPLE_SEED = 11
BENCH_LOAD_F = 5e-12
TIMEOUT_S = 3600

GATE_SWEEP_V = 0.025
GATE_ORDER = 5
OUTPUT_SWEEP_V = 0.45
OUTPUT_ORDER = 5
PAIR_SWEEP_V = 0.3
RAMP_START_S = 10e-6
RAMP_STOP_S = 610e-6
RAMP_STEP_S = 1e-6
NOISE_BAND_HZ = (10.0, 100e3)

# Unit counts of the circuit, per side
COUNTS = {"r1_units": 10, "r2_units": 10, "r3_units": 10, "rq_units": 7, "c_units": 20}
MILLER_UNITS = 3

TRAN_OPTIONS = ".options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear maxord=2"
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
# Transistor decks
# ------------------------------------------------------------------
def ota_bench(title, header, netlist, avdd, servo):
    """OTA fed from haylet_bias, outputs held at DC by a servo through 1 mF.

    servo is the node at the far end of the positive servo capacitor,
    an ac source for the open-loop run or ground.
    """
    return f"""{title}
.include {header}
.include {netlist}

vavdd  avdd  0 {avdd}
vpd    pd    0 0
vcmsrc cmsrc 0 0.9
rcm    cmsrc vcm 1k
xbias  avdd 0 pd ibias ibias_b ok 0 avdd haylet_bias
xspare ibias_b ibias_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* open loop, outputs held by a DC servo
xol    avdd 0 pd vcm ibias olp oln olop olon haylet_ota
rsp    olop oln 1g
rsn    olon olp 1g
csp    {servo:<4} olp 1m
csn    0    oln 1m
clp    olop 0 5p
cln    olon 0 5p
"""


def ota_loop_deck(header, netlist):
    return ota_bench("Haylet OTA open loop and passives for the model fit", header, netlist,
                     "{vdd}", "acp") + """vac    acp  0   dc 0 ac 1

* one unit of each passive, and the Miller zero resistor
xres   rtop 0 0 sky130_fd_pr__res_high_po_1p41 l=362.6
vres   rtop 0 dc 1
xrz    ztop 0 0 sky130_fd_pr__res_high_po_1p41 l=90
vrz    ztop 0 dc 1
xcap   ctop 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vcap   ctop 0 dc 0 ac 0

* KLU gives wrong .noise results in this ngspice
.options sparse

.control
set wr_singlescale
set wr_vecnames
op
let vg0 = (v(xol.g1) + v(xol.g2)) / 2
let r_unit = 1 / abs(i(vres))
let r_z = 1 / abs(i(vrz))
echo "vg0_v = $&vg0"
echo "r_unit_ohm = $&r_unit"
echo "rz_ohm = $&r_z"

ac dec 20 1 1g
let vd = v(olop) - v(olon)
let vi = v(olp) - v(oln)
let a_re = real(vd / vi)
let a_im = imag(vd / vi)
wrdata openloop.dat a_re a_im

alter vac ac = 0
alter vcap ac = 1
ac lin 1 1meg 1meg
let c_unit = abs(i(vcap)) / (2 * pi * 1e6)
echo "c_unit_f = $&c_unit"
alter vcap ac = 0
alter vac ac = 1

noise v(olop, olon) vac dec 10 1 1meg
setplot previous
wrdata noise.dat inoise_spectrum
.endc
.end
"""


def ramp(span):
    return f"pwl(0 {-span:g} {RAMP_START_S:g} {-span:g} {RAMP_STOP_S:g} {span:g})"


def ota_sweep_deck(header, netlist, split, gate_bias):
    """Both stages' transfers with the gates held at their quiescent level.

    The transfers are slow ramps in a transient, since a DC sweep with
    the bias block present falls back to gmin stepping at every point
    and takes minutes. The ramp's capacitive currents are constant and
    land in the fit's offset term, which the model drops.
    """
    return f"""Haylet OTA stage transfers for the model fit
.include {header}
.include {netlist}
.include {split}

vavdd  avdd  0 {{vdd}}
vpd    pd    0 0
vref   ref   0 0.9
vcmsrc cmsrc 0 0.9
rcm    cmsrc vcm 1k
vhold  hold  0 {gate_bias:.9g}
xbias1 avdd 0 pd ib_s1 ib_x1 ok1 0 avdd haylet_bias
xbias2 avdd 0 pd ib_s2 ib_s3 ok2 0 avdd haylet_bias
xspare ib_x1 ib_x1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair against a swept input, first-stage nodes held
xs1    avdd 0 pd vcm ib_s1 s1p s1n s1op s1on s1g1 s1g2 s1t1 s1t2 haylet_ota_split
vs1g1  s1g1 hold 0
vs1g2  s1g2 hold 0
vs1t1  s1t1 hold 0
vs1t2  s1t2 hold 0
vs1op  s1op ref 0
vs1on  s1on ref 0
vid    vidn 0 {ramp(PAIR_SWEEP_V)}
es1p   s1p ref vidn 0 0.5
es1n   s1n ref vidn 0 -0.5

* second stage against its gates, outputs held
xs2    avdd 0 pd vcm ib_s2 ref ref s2op s2on s2g1 s2g2 s2t1 s2t2 haylet_ota_split
vs2g1  s2g1 hold 0
vs2g2  s2g2 hold 0
vdg    dgn  0 {ramp(GATE_SWEEP_V)}
es2t1  s2t1 hold dgn 0 1
es2t2  s2t2 hold dgn 0 -1
vs2op  s2op ref 0
vs2on  s2on ref 0

* second stage against its outputs, gates held
xs3    avdd 0 pd vcm ib_s3 ref ref s3op s3on s3g1 s3g2 s3t1 s3t2 haylet_ota_split
vs3g1  s3g1 hold 0
vs3g2  s3g2 hold 0
vs3t1  s3t1 hold 0
vs3t2  s3t2 hold 0
vdo    don  0 {ramp(OUTPUT_SWEEP_V)}
es3p   s3xp ref don 0 1
es3n   s3xn ref don 0 -1
vs3op  s3op s3xp 0
vs3on  s3on s3xn 0

.options reltol=1e-6

.control
set wr_singlescale
set wr_vecnames
save vidn dgn don vs1g1#branch vs1g2#branch vs2op#branch vs3op#branch
tran {RAMP_STEP_S:g} {RAMP_STOP_S:g} {RAMP_START_S:g}
linearize vidn dgn don vs1g1#branch vs1g2#branch vs2op#branch vs3op#branch
let pair_v = v(vidn)
let pair_i = i(vs1g1) - i(vs1g2)
let gate_v = v(dgn)
let gate_i = i(vs2op)
let out_v = v(don)
let out_i = i(vs3op)
wrdata sweeps.dat pair_v pair_i gate_v gate_i out_v out_i
.endc
.end
"""


def ripple_deck(header, netlist):
    return ota_bench("Haylet OTA supply ripple on one mismatch sample", header, netlist,
                     "dc {vdd} ac 1", "0") + f"""
.control
ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}
let p_re = real(v(olop))
let p_im = imag(v(olop))
let n_re = real(v(olon))
let n_im = imag(v(olon))
echo "ripple_p = $&p_re $&p_im"
echo "ripple_n = $&n_re $&n_im"
.endc
.end
"""


# ------------------------------------------------------------------
# Model decks
# ------------------------------------------------------------------
AC_SOURCE = loopbench.AC_SOURCE

AC_ANALYSIS = """.control
save v(outp) v(outn)
ac dec 100 100 200k
let gain = db(v(outp) - v(outn))
meas ac gain_lf find gain at=100
let rel = gain - gain_lf
meas ac f3db when rel=-3 fall=1
meas ac g1k find gain at=1000
echo "f3db_hz = $&f3db"
echo "gain_lf_db = $&gain_lf"
echo "gain_1k_db = $&g1k"
.endc"""


NOISE_SOURCE = "vinp src_p 0 dc 0.9 ac 1\nvinn src_n 0 dc 0.9"

# KLU gives wrong .noise results in this ngspice, so use Sparse.
NOISE_ANALYSIS = """.options sparse
.control
noise v(outp, outn) vinp dec 50 20 10k
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc"""


def tone_source(peak, frequency):
    return (f"vinp src_p 0 dc 0.9 sin(0.9 {peak:.6g} {frequency:.6g} 0 0 0)\n"
            f"vinn src_n 0 dc 0.9 sin(0.9 {peak:.6g} {frequency:.6g} 0 0 180)")


def tran_analysis(name):
    return f"""{TRAN_OPTIONS}
.control
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames
tran 0.25u 3m 1m 0.25u
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata {name} vod
.endc"""


def model_card(name, module, params):
    keys = MODEL_KEYS[module]
    values = " ".join(f"{key}={params[key]:.12g}" for key in keys)
    return f".model {name} {module} {values}"


OTA_KEYS = ["itail", "nut", "go1", "c1", "cc", "rz", "c2", "cgd",
            "gate_1", "gate_2", "gate_3", "gate_4", "gate_5",
            "out_1", "out_2", "out_3", "out_4", "out_5", "gm_cm",
            "noise_white", "noise_flicker", "vsupply",
            "supply_g_p", "supply_g_n", "supply_c_p", "supply_c_n"]
MODEL_KEYS = {
    "haylet_ota_model": OTA_KEYS,
    "haylet_filter_model": OTA_KEYS + ["r_unit", "c_unit"] + list(COUNTS),
}


def model_filter_deck(osdi, params, vdd, source, analysis):
    return f"""Haylet filter, Verilog-A model
.control
pre_osdi {osdi}
.endc
{model_card('haylet_model', 'haylet_filter_model', params)}

vavdd avdd 0 {vdd:g}
vvcm  vcm_src 0 0.9
rvcm  vcm_src vcm 1k
{source}
rinp src_p inp 1k
rinn src_n inn 1k
cloadp outp 0 5p
cloadn outn 0 5p

nfilter avdd 0 vcm inp inn outp outn haylet_model

{analysis}
.end
"""


def model_ota_deck(osdi, params, vdd):
    """Model OTA in the transistors' open-loop and ripple configurations.

    nol repeats the open-loop ac, and the two ripple copies carry a
    unit avdd admittance on one half each.
    """
    quiet = dict(params, supply_g_p=0.0, supply_g_n=0.0, supply_c_p=0.0, supply_c_n=0.0)
    cards = [model_card("ota_quiet", "haylet_ota_model", quiet),
             model_card("ota_half_p", "haylet_ota_model", dict(quiet, supply_g_p=1.0)),
             model_card("ota_half_n", "haylet_ota_model", dict(quiet, supply_g_n=1.0))]
    copies = []
    for name, card in (("rp", "ota_half_p"), ("rn", "ota_half_n")):
        copies.append(f"""n{name} avdd 0 vcm {name}i {name}j {name}p {name}n {card}
r{name}a {name}p {name}j 1g
r{name}b {name}n {name}i 1g
c{name}a 0 {name}i 1m
c{name}b 0 {name}j 1m
c{name}c {name}p 0 5p
c{name}d {name}n 0 5p""")
    copy_text = "\n".join(copies)
    return f"""Haylet OTA, Verilog-A model
.control
pre_osdi {osdi}
.endc
{chr(10).join(cards)}

vavdd  avdd  0 dc {vdd:g} ac 0
vcmsrc cmsrc 0 0.9
rcm    cmsrc vcm 1k

nol    avdd 0 vcm olp oln olop olon ota_quiet
rsp    olop oln 1g
rsn    olon olp 1g
csp    acp  olp 1m
csn    0    oln 1m
vac    acp  0   dc 0 ac 1
clp    olop 0 5p
cln    olon 0 5p

{copy_text}

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
let a_re = real((v(olop) - v(olon)) / (v(olp) - v(oln)))
let a_im = imag((v(olop) - v(olon)) / (v(olp) - v(oln)))
wrdata model_openloop.dat a_re a_im

alter vac ac = 0
alter vavdd ac = 1
ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}
let pp_re = real(v(rpp))
let pp_im = imag(v(rpp))
let np_re = real(v(rpn))
let np_im = imag(v(rpn))
let pn_re = real(v(rnp))
let pn_im = imag(v(rnp))
let nn_re = real(v(rnn))
let nn_im = imag(v(rnn))
echo "from_p = $&pp_re $&pp_im $&np_re $&np_im"
echo "from_n = $&pn_re $&pn_im $&nn_re $&nn_im"
.endc
.end
"""


# ------------------------------------------------------------------
# Running
# ------------------------------------------------------------------
def simulate(folder, name, text):
    """Run one deck in folder; return its log, or raise on any error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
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

    sweeps = waveform.read_wrdata(folder / "sweeps.dat",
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

    loop = waveform.read_wrdata(folder / "openloop.dat", ["a_re", "a_im"])
    response = loop["a_re"] + 1j * loop["a_im"]
    gm_half = itail / (4.0 * nut)
    go1, c1, c2, cgd, loop_residual = modelfit.fit_open_loop(
        loop["time"], response, gm_half, params["cc"], params["rz"], params["gate_1"],
        params["out_1"], BENCH_LOAD_F)
    params["go1"], params["c1"], params["c2"], params["cgd"] = go1, c1, c2, cgd

    # The model's common-mode loop is given the pair's transconductance.
    # Its speed bears on no figure that the model is compared on.
    params["gm_cm"] = 2.0 * gm_half

    noise = waveform.read_wrdata(folder / "noise.dat", ["inoise_spectrum"])
    band = (noise["time"] >= NOISE_BAND_HZ[0]) & (noise["time"] <= NOISE_BAND_HZ[1])
    white, flicker, corner = modelfit.fit_noise(noise["time"][band],
                                                noise["inoise_spectrum"][band])
    params["noise_white"], params["noise_flicker"] = white, flicker

    figures = {
        "ota_a0_db": 20.0 * math.log10(modelfit.dc_gain(response)),
        "ota_gbw_mhz": modelfit.unity_frequency(loop["time"], response) / 1e6,
        "pair_itail_ua": itail * 1e6,
        "pair_nut_mv": nut * 1e3,
        "pair_fit_residual_pct": pair_residual * 100.0,
        "gm2_us": -params["gate_1"] * 1e6,
        "gm2_fit_residual_pct": gate_residual * 100.0,
        "go2_us": -params["out_1"] * 1e6,
        "go2_fit_residual_pct": out_residual * 100.0,
        "openloop_fit_residual": loop_residual,
        "c1_pf": c1 * 1e12,
        "noise_white_nv": math.sqrt(white) * 1e9,
        "flicker_corner_hz": corner,
        "r_unit_kohm": params["r_unit"] / 1e3,
        "rz_kohm": params["rz"] / 1e3,
        "c_unit_pf": params["c_unit"] * 1e12,
    }
    return params, figures


def fit_supply(log_transistor, log_model):
    target = [complex(*figure(log_transistor, "ripple_p", 2)),
              complex(*figure(log_transistor, "ripple_n", 2))]
    from_p = figure(log_model, "from_p", 4)
    from_n = figure(log_model, "from_n", 4)
    transfer = [[complex(from_p[0], from_p[1]), complex(from_n[0], from_n[1])],
                [complex(from_p[2], from_p[3]), complex(from_n[2], from_n[3])]]
    (g_p, c_p), (g_n, c_n) = modelfit.fit_supply(transfer, target, RIPPLE_HZ)
    rejection = -20.0 * math.log10(abs(target[0] - target[1]))
    return {"supply_g_p": g_p, "supply_c_p": c_p, "supply_g_n": g_n, "supply_c_n": c_n}, rejection


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def transistor_filter(folder, header, netlist):
    deck = loopbench.filter_deck
    ac_log = simulate(folder, "filter_ac",
                      deck(header, netlist, "Haylet frequency response for the model",
                           AC_SOURCE, AC_ANALYSIS))
    simulate(folder, "filter_thd",
             deck(header, netlist, "Haylet distortion for the model",
                  tone_source(SOURCE_PEAK_V, TONE_HZ), tran_analysis("filter_thd.dat")))
    noise_log = simulate(folder, "filter_noise",
                         deck(header, netlist, "Haylet output noise for the model",
                              NOISE_SOURCE, NOISE_ANALYSIS))
    thd, vpp = thd_figures(folder / "filter_thd.dat")
    return figure(ac_log, "f3db_hz"), thd, vpp, figure(noise_log, "vn_uvrms")


def transistor_ota(folder, header, netlist):
    loop_log = simulate(folder, "ota_loop", ota_loop_deck(header, netlist))
    split = folder / "ota_split.spice"
    split.write_text(split_ota(pathlib.Path(netlist).read_text()))
    simulate(folder, "ota_sweep", ota_sweep_deck(header, netlist, split, figure(loop_log, "vg0_v")))
    # The ripple runs on a copy of the corner header with mismatch on
    # and a fixed seed, because equal halves would reject avdd entirely.
    mismatched = folder / "header_mismatch.spice"
    mismatched.write_text(mismatch_header(pathlib.Path(header).read_text(), RIPPLE_SEED))
    ripple_log = simulate(folder, "ota_ripple", ripple_deck(mismatched, netlist))
    return loop_log, ripple_log


def model_ac(folder, osdi, params, vdd, name):
    """Model's f3db in Hz and gain at 1 kHz in dB."""
    log = simulate(folder, f"{name}_ac", model_filter_deck(osdi, params, vdd, AC_SOURCE,
                                                           AC_ANALYSIS))
    return figure(log, "f3db_hz"), figure(log, "gain_1k_db")


def model_noise(folder, osdi, params, vdd, name):
    """Model's differential output noise from 20 Hz to 10 kHz in uVrms."""
    log = simulate(folder, f"{name}_noise", model_filter_deck(osdi, params, vdd, NOISE_SOURCE,
                                                              NOISE_ANALYSIS))
    return figure(log, "vn_uvrms")


def model_thd(folder, osdi, params, vdd, name, peak=SOURCE_PEAK_V, frequency=TONE_HZ):
    """Model's THD in dB and output Vpp for a tone of peak volts a side."""
    simulate(folder, f"{name}_thd",
             model_filter_deck(osdi, params, vdd, tone_source(peak, frequency),
                               tran_analysis(f"{name}_thd.dat")))
    return thd_figures(folder / f"{name}_thd.dat", frequency)


def osdi_path():
    path = (pathlib.Path.cwd() / OSDI).resolve()
    if not path.is_file():
        raise BenchError(f"{path} is missing, run make build")
    return path


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if loopbench.mode_from_environment() != 0:
        raise BenchError("the model has no 5 kHz mode yet, run it with sel_5k = 0")
    osdi = osdi_path()
    (folder / ".spiceinit").write_text(SPICEINIT)

    # transistors, two ngspice runs at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        filter_job = pool.submit(transistor_filter, folder, header, netlist)
        ota_job = pool.submit(transistor_ota, folder, header, netlist)
        f3db_transistor, thd_transistor, vpp_transistor, noise_transistor = filter_job.result()
        ota_log, ripple_log = ota_job.result()

    # fit
    params, figures = fit_ota(folder, ota_log)
    params.update(COUNTS)
    params.update({"vsupply": vdd, "supply_g_p": 0.0, "supply_g_n": 0.0,
                   "supply_c_p": 0.0, "supply_c_n": 0.0})
    model_ota_log = simulate(folder, "model_ota", model_ota_deck(osdi, params, vdd))
    supply, rejection = fit_supply(ripple_log, model_ota_log)
    params.update(supply)
    model_loop = waveform.read_wrdata(folder / "model_openloop.dat", ["a_re", "a_im"])
    model_response = model_loop["a_re"] + 1j * model_loop["a_im"]
    (folder / "params.json").write_text(json.dumps(params, indent=2, sort_keys=True) + "\n")

    # model
    f3db_model, _ = model_ac(folder, osdi, params, vdd, "model")
    thd_model, vpp_model = model_thd(folder, osdi, params, vdd, "model")
    noise_model = model_noise(folder, osdi, params, vdd, "model")

    results = {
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
        "model_a0_db": 20.0 * math.log10(modelfit.dc_gain(model_response)),
        "model_gbw_mhz": modelfit.unity_frequency(model_loop["time"], model_response) / 1e6,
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
