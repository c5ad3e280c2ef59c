# ------------------------------------------------------------------
# loopbench.py  Loop gain of both OTAs in the running filter
# ------------------------------------------------------------------
"""Run as `python3 -m haylet.loopbench` from the project root.

The loops are opened inside a copy of the netlist that the sign-off
run supplies, so the bench follows both integrators as they are,
schematic or extracted.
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
INTEG_A = "haylet_integ_a"
INTEG_B = "haylet_integ_b"

# Each loop is opened at gate nets that the extracted integrators keep:
# the virtual grounds gp and gn, and the CMFB gate net of the OTA,
# which flattening names xota_cmfb.
LOOPS = {
    "a": {"path": "xdut.xfilter.xia", "cell": INTEG_A,
          "dm": [("p", "gp", 0.5), ("n", "gn", -0.5)], "cm": [("c", "xota_cmfb", 1.0)]},
    "b": {"path": "xdut.xfilter.xib", "cell": INTEG_B,
          "dm": [("p", "gp", 0.5), ("n", "gn", -0.5)], "cm": [("c", "xota_cmfb", 1.0)]},
}


class BenchError(RuntimeError):
    """The netlist can't be opened or a simulation failed."""


# ------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------
def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _subcircuits(lines):
    """{name: (ports, body lines)} of every subcircuit in the text."""
    found = {}
    name = None
    for line in lines:
        words = line.split()
        lower = [word.lower() for word in words]
        if lower[:1] == [".subckt"]:
            name, ports, body = lower[1], [w for w in lower[2:] if "=" not in w], []
        elif lower[:1] == [".ends"] and name is not None:
            found[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line.split("$")[0].rstrip())
    return found


def _nodes(words):
    """Indices of the node words of one element line."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        return list(range(1, plain[-1]))
    if kind in "rclvi":
        return [1, 2]
    if kind == "m":
        return [1, 2, 3, 4]
    raise BenchError(f"element {words[0]} of unknown kind")


def flatten_instance(lines, parent, child, subcircuits):
    """Expand every instance of child inside parent, one level deep.

    Inner nets and element names take the instance's name and an
    underscore as prefix (xota/cmfb becomes xota_cmfb), which is how
    the extracted netlist names them.
    """
    ports, body = subcircuits[child]
    out, inside, expanded = [], False, 0
    for line in lines:
        words = line.split("$")[0].split()
        lower = [word.lower() for word in words]
        if lower[:2] == [".subckt", parent]:
            inside = True
        elif inside and lower[:1] == [".ends"]:
            inside = False
        elif inside and lower and lower[0][0] == "x" and child in lower:
            nodes = [lower[index] for index in _nodes(lower)]
            if len(nodes) != len(ports):
                raise BenchError(f"{words[0]} has {len(nodes)} nodes, {child} has {len(ports)}")
            mapping = dict(zip(ports, nodes))
            prefix = lower[0]
            for inner in body:
                inner_words = inner.split()
                if not inner_words or inner_words[0].startswith("*"):
                    continue
                for index in _nodes(inner_words):
                    net = inner_words[index].lower()
                    inner_words[index] = mapping.get(net, f"{prefix}_{net}")
                inner_words[0] = f"{inner_words[0][0]}{prefix[1:]}_{inner_words[0]}"
                out.append(" ".join(inner_words))
            expanded += 1
            continue
        out.append(line)
    return out, expanded


# ------------------------------------------------------------------
# Opening the loops
# ------------------------------------------------------------------
def _open_cell(lines, cell, nets, cmfb):
    """Move the MOSFET gates on each net of nets, and on cmfb, to break nets.

    A gate on the CMFB net moves only where neither drain nor source is
    on that net, so the diode stays closed in either terminal order.
    Each net in nets is copied to NET_ret by a 0 V source, because a
    port takes the name of the outer net and can't be reached by its
    own name.
    """
    out, inside, found = [], False, False
    moved = {net: 0 for net in list(nets) + [cmfb]}
    for line in lines:
        words = line.split()
        lower = [word.lower() for word in words]
        if lower[:2] == [".subckt", cell]:
            inside, found = True, True
        elif inside and lower[:1] == [".ends"]:
            out += [f"vret_{net} {net} {net}_ret 0" for net in nets]
            inside = False
        elif inside and len(words) > 5 and lower[0][0] in "xm" and re.search(r"[np]fet", line.lower()):
            drain, gate, source = lower[1], lower[2], lower[3]
            if gate in nets:
                words[2] = gate + "_brk"
                moved[gate] += 1
            elif gate == cmfb and cmfb not in (drain, source):
                words[2] = cmfb + "_brk"
                moved[cmfb] += 1
            line = " ".join(words)
        out.append(line)

    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    for net, count in moved.items():
        if count == 0:
            raise BenchError(f"no MOSFET gate on {net} in {cell}")
    return out


def open_loops(netlist):
    """Return the netlist with both integrators' loops on break nets.

    A schematic integrator, which holds an instance of the OTA, is first
    flattened so that it reads like the extracted one.
    """
    lines = _logical_lines(netlist)
    subcircuits = _subcircuits(lines)
    for cell in (OTA, INTEG_A, INTEG_B):
        if cell not in subcircuits:
            raise BenchError(f"no subcircuit {cell} in the netlist")
    for cell in (INTEG_A, INTEG_B):
        lines, _ = flatten_instance(lines, cell, OTA, subcircuits)
    for loop in LOOPS.values():
        nets = [net for _, net, _ in loop["dm"]]
        cmfb = loop["cm"][0][1]
        lines = _open_cell(lines, loop["cell"], nets, cmfb)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
# Each loop is closed through a series voltage source from the return
# side to the gate side and fed by a current source at the gate side.
# Middlebrook's double injection then gives the return ratio without
# assuming that the gate side is an open circuit.
RUNS = [("a", "dm"), ("b", "dm"), ("a", "cm"), ("b", "cm")]


def _breaks(key, mode):
    """(side, gate net, return net, sign) of each break of one loop."""
    loop = LOOPS[key]
    path = loop["path"]
    breaks = []
    for side, net, sign in loop[mode]:
        if mode == "dm":
            breaks.append((side, f"{path}.{net}_brk", f"{path}.{net}_ret", sign))
        else:
            breaks.append((side, f"{path}.{net}_brk", f"{path}.{net}", sign))
    return breaks


def _injections():
    lines = []
    for key in LOOPS:
        for mode in ("dm", "cm"):
            for side, gate, back, _ in _breaks(key, mode):
                lines.append(f"vinj_{key}_{side} {gate} {back} dc 0 ac 0")
                lines.append(f"iinj_{key}_{side} 0 {gate} dc 0 ac 0")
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
        breaks = _breaks(key, mode)
        gate = _difference(breaks, lambda side, gate, back, sign: f"v({gate})")
        back = _difference(breaks, lambda side, gate, back, sign: f"v({back})")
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


AC_SOURCE = "vinp src_p 0 dc 0.9 ac 0.5\nvinn src_n 0 dc 0.9 ac -0.5"


def holds_subcircuit(path, name):
    """Whether the netlist file defines a subcircuit of that name."""
    return name in _subcircuits(_logical_lines(pathlib.Path(path).read_text()))


def filter_deck(header, netlist, title, source, analysis, sel_5k=0):
    """Whole filter on transistors, as the ac and thd benches run it.

    Integrator B's schematic is included only where the netlist holds
    no integrator B of its own, extracted or opened.
    """
    cells = ROOT / "cells"
    includes = [header, netlist]
    if not holds_subcircuit(netlist, INTEG_B):
        includes.append(cells / "haylet_integ_b.spice")
    includes += [cells / "haylet_filter.spice", ROOT / "benches" / "haylet_on.inc"]
    include_lines = "\n".join(f".include {path}" for path in includes)
    return f"""{title}
{include_lines}

vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
vvcm  vcm_src 0 0.9
rvcm  vcm_src vcm 1k
{source}
rinp src_p inp 1k
rinn src_n inn 1k
cloadp outp 0 5p
cloadn outn 0 5p

xdut avdd 0 dvdd 0 vcm inp inn outp outn haylet_on sel={sel_5k}

{analysis}
.end
"""


def write_deck(folder, header, netlist_path, sel_5k=0):
    deck = filter_deck(header, netlist_path, "Haylet loop gain", AC_SOURCE,
                       _injections() + "\n\n" + _control(), sel_5k)
    path = folder / "loop.sp"
    path.write_text(deck)
    return path


def mode_from_environment():
    """The sel_5k parameter of the run, 0 (10 kHz) unless set to 1."""
    text = os.environ.get("SIGNOFF_SEL_5K", "0")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEL_5K is {text!r}, 0 or 1 expected") from None
    if value not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_SEL_5K is {text!r}, 0 or 1 expected")
    return int(value)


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


def summarize(margins, crossings, f0):
    """Figures of both OTAs, and the worst of the two for each loop."""
    figures = {}
    for key, mode in RUNS:
        figures[f"{mode}_pm_{key}_deg"] = margins[key, mode]
    figures["dm_pm_deg"] = min(margins["a", "dm"], margins["b", "dm"])
    figures["cm_pm_deg"] = min(margins["a", "cm"], margins["b", "cm"])
    figures["dm_ugf_mhz"] = min(crossings["a", "dm"], crossings["b", "dm"]) / 1e6
    figures["cm_ugf_khz"] = min(crossings["a", "cm"], crossings["b", "cm"]) / 1e3
    figures["f0_khz"] = f0 / 1e3
    figures["gbw_over_f0"] = min(crossings["a", "dm"], crossings["b", "dm"]) / f0
    return figures


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    opened = folder / "cells_opened.spice"
    opened.write_text(open_loops(netlist))
    f0 = simulate(folder, write_deck(folder, header, opened, mode_from_environment()))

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

    for name, value in summarize(margins, crossings, f0).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
