# ------------------------------------------------------------------
# loopbench.py  Loop gain of both OTAs in the running filter
# ------------------------------------------------------------------
"""Run as `python3 -m haylet.loopbench` from the project root.

The loops are opened inside a copy of the OTA netlist that the
sign-off run supplies, so the bench follows the cell as it is.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from haylet import loopgain, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
OTA = "haylet_ota"

# OTA instances in the filter, as probed from the bench top
INSTANCES = {"a": "xdut.xfilter.xia.xota", "b": "xdut.xfilter.xib.xota"}


class BenchError(RuntimeError):
    """The netlist can't be opened or a simulation failed."""


# ------------------------------------------------------------------
# Opening the loops
# ------------------------------------------------------------------
def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def open_loops(netlist):
    """Return the netlist with the OTA's input and CMFB gates on break nets.

    Every MOSFET gate on inp or inn moves to inp_brk or inn_brk. Every
    MOSFET gate on cmfb whose drain is not cmfb moves to cmfb_brk. The
    bench closes each break with its own injection sources. The input
    ports are copied to inp_ret and inn_ret by 0 V sources, because a
    port takes the name of the outer net and can't be reached as inp.
    """
    lines = _logical_lines(netlist)
    out = []
    inside = False
    moved = {"inp": 0, "inn": 0, "cmfb": 0}
    found = False
    for line in lines:
        words = line.split()
        lower = [word.lower() for word in words]
        if lower[:2] == [".subckt", OTA]:
            inside, found = True, True
        elif inside and lower and lower[0] == ".ends":
            out.append("vret_inp inp inp_ret 0")
            out.append("vret_inn inn inn_ret 0")
            inside = False
        elif inside and len(words) > 5 and lower[0][0] in "xm" and re.search(r"[np]fet", line.lower()):
            drain, gate = lower[1], lower[2]
            if gate in ("inp", "inn"):
                words[2] = gate + "_brk"
                moved[gate] += 1
            elif gate == "cmfb" and drain != "cmfb":
                words[2] = "cmfb_brk"
                moved["cmfb"] += 1
            line = " ".join(words)
        out.append(line)

    if not found:
        raise BenchError(f"no subcircuit {OTA} in the netlist")
    for net, count in moved.items():
        if count == 0:
            raise BenchError(f"no MOSFET gate on {net} in {OTA}")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
# Each loop is closed through a series voltage source from the return
# side (y) to the gate side (x) and fed by a current source at x.
# Middlebrook's double injection then gives the return ratio without
# assuming that the gate side is an open circuit.
RUNS = [("a", "dm"), ("b", "dm"), ("a", "cm"), ("b", "cm")]
BREAKS = {"dm": [("p", "inp_brk", "inp_ret", 0.5), ("n", "inn_brk", "inn_ret", -0.5)],
          "cm": [("c", "cmfb_brk", "cmfb", 1.0)]}


def _injections():
    lines = []
    for key, path in INSTANCES.items():
        for breaks in BREAKS.values():
            for side, gate, back, _ in breaks:
                lines.append(f"vinj_{key}_{side} {path}.{gate} {path}.{back} dc 0 ac 0")
                lines.append(f"iinj_{key}_{side} 0 {path}.{gate} dc 0 ac 0")
    return "\n".join(lines)


def _difference(breaks, form):
    """Differential (or single) combination of one quantity per side."""
    terms = [form(*entry) for entry in breaks]
    return terms[0] if len(terms) == 1 else f"({terms[0]} - {terms[1]})"


def _control():
    lines = [".control", "set wr_singlescale", "set wr_vecnames",
             "ac dec 50 100 100k",
             "let vd = v(outp) - v(outn)",
             "let phase = cph(vd) * 180 / pi",
             "meas ac f0 when phase=-90",
             "echo \"f0_hz = $&f0\"",
             "alter @vinp[acmag] = 0", "alter @vinn[acmag] = 0"]
    for key, mode in RUNS:
        path = INSTANCES[key]
        breaks = BREAKS[mode]
        gate = _difference(breaks, lambda side, gate, back, sign: f"v({path}.{gate})")
        back = _difference(breaks, lambda side, gate, back, sign: f"v({path}.{back})")
        into_back = _difference(breaks, lambda side, gate, back, sign: f"i(vinj_{key}_{side})")
        into_gate = _difference(breaks, lambda side, gate, back, sign:
                                f"({sign} - i(vinj_{key}_{side}))")

        lines += [f"alter @vinj_{key}_{side}[acmag] = {sign}" for side, _, _, sign in breaks]
        lines += ["ac dec 20 1 1g", f"let tv = -{back} / {gate}",
                  "let tv_re = real(tv)", "let tv_im = imag(tv)",
                  f"wrdata loop_{key}_{mode}_v.dat tv_re tv_im"]
        lines += [f"alter @vinj_{key}_{side}[acmag] = 0" for side, _, _, _ in breaks]
        lines += [f"alter @iinj_{key}_{side}[acmag] = {sign}" for side, _, _, sign in breaks]
        lines += ["ac dec 20 1 1g", f"let ti = {into_back} / {into_gate}",
                  "let ti_re = real(ti)", "let ti_im = imag(ti)",
                  f"wrdata loop_{key}_{mode}_i.dat ti_re ti_im"]
        lines += [f"alter @iinj_{key}_{side}[acmag] = 0" for side, _, _, _ in breaks]
    lines += [".endc"]
    return "\n".join(lines)


def write_deck(folder, header, netlist_path):
    cells = ROOT / "cells"
    deck = f"""Haylet loop gain
.include {header}
.include {netlist_path}
.include {cells / 'haylet_integ_a.spice'}
.include {cells / 'haylet_integ_b.spice'}
.include {cells / 'haylet_filter.spice'}
.include {ROOT / 'benches' / 'haylet_on.inc'}

vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
vvcm  vcm_src 0 0.9
rvcm  vcm_src vcm 1k
vinp src_p 0 dc 0.9 ac 0.5
vinn src_n 0 dc 0.9 ac -0.5
rinp src_p inp 1k
rinn src_n inn 1k
cloadp outp 0 5p
cloadn outn 0 5p

xdut avdd 0 dvdd 0 vcm inp inn outp outn haylet_on

{_injections()}

{_control()}
.end
"""
    path = folder / "loop.sp"
    path.write_text(deck)
    return path


def simulate(folder, deck):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    log = folder / "loop.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800, check=False)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed, see {log}")
    match = re.search(r"^f0_hz = (\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"no f0 in {log}")
    return float(match.group(1))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    opened = folder / "cells_opened.spice"
    opened.write_text(open_loops(netlist))
    f0 = simulate(folder, write_deck(folder, header, opened))

    margins = {}
    crossings = {}
    for key, mode in RUNS:
        voltage = waveform.read_wrdata(folder / f"loop_{key}_{mode}_v.dat", ["tv_re", "tv_im"])
        current = waveform.read_wrdata(folder / f"loop_{key}_{mode}_i.dat", ["ti_re", "ti_im"])
        ratio = loopgain.double_injection(voltage["tv_re"] + 1j * voltage["tv_im"],
                                          current["ti_re"] + 1j * current["ti_im"])
        at, angle = loopgain.unity_crossing(voltage["time"], ratio)
        margins[key, mode] = 180.0 + angle
        crossings[key, mode] = at

    for key, mode in RUNS:
        print(f"{mode}_pm_{key}_deg = {margins[key, mode]:.4g}")
    print(f"dm_pm_deg = {min(margins['a', 'dm'], margins['b', 'dm']):.4g}")
    print(f"cm_pm_deg = {min(margins['a', 'cm'], margins['b', 'cm']):.4g}")
    print(f"dm_ugf_mhz = {min(crossings['a', 'dm'], crossings['b', 'dm']) / 1e6:.4g}")
    print(f"cm_ugf_khz = {min(crossings['a', 'cm'], crossings['b', 'cm']) / 1e3:.4g}")
    print(f"f0_khz = {f0 / 1e3:.4g}")
    print(f"gbw_over_f0 = {min(crossings['a', 'dm'], crossings['b', 'dm']) / f0:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
