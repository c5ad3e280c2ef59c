# ------------------------------------------------------------------
# seqflow.py  Sequencer through OpenROAD, timed at slow and fast
# ------------------------------------------------------------------
"""Run as `python3 -m haylet.seqflow` from the project root.

The flow starts afresh in build/seq_flow on every run. The routed
design is then timed at each corner in its own OpenROAD session,
because one session with both corners can mix their clock latencies.
"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

FLOW = pathlib.Path("flow/haylet_seq")
WORK = pathlib.Path("build/seq_flow")
CORNERS = ("slow", "fast")

# A slack this large is OpenSTA's infinity, where no path is constrained.
SLACK_LIMIT_NS = 1.0e6


class FlowError(RuntimeError):
    """The flow or a timing run failed, or a report can't be read."""


# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------
def route_violations(text):
    """Violations left by the detailed router, from its log."""
    done = text.rfind("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                        text[:done], re.MULTILINE)
    if not counts:
        raise FlowError("the detailed router printed no violation count")
    return int(counts[-1])


def _one(text, name):
    found = re.findall(rf"^haylet {name} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{name} printed {len(found)} times, expected once")
    return found[0]


def timing_figures(text):
    """Setup and hold slack in ns and the cell count of one timing run."""
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        word = _one(text, name)
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
            raise FlowError(f"{name} is {word}, no constrained path")
        figures[name] = value

    word = _one(text, "cells")
    if not re.fullmatch(r"\d+", word) or int(word) == 0:
        raise FlowError(f"cells is not a count of cells: {word!r}")
    figures["cells"] = int(word)
    return figures


def worst(runs):
    """Worst setup and hold slack over the corners' figures."""
    if not runs:
        raise FlowError("no corner was timed")
    return {name: min(run[name] for run in runs)
            for name in ("setup_slack_ns", "hold_slack_ns")}


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
def _run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} stopped with code {result.returncode}, see {log}")


def _make_variables(make, names):
    result = subprocess.run(make + [f"print-{name}" for name in names],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's settings can't be read:\n{result.stderr}")
    found = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.MULTILINE))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow leaves {', '.join(missing)} empty")
    return found


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    make = ["make", "-C", flow_home,
            f"DESIGN_CONFIG={(FLOW / 'config.mk').resolve()}",
            f"WORK_HOME={WORK.resolve()}"]

    start = time.monotonic()
    _run(make, WORK / "flow.log")
    seconds = time.monotonic() - start

    names = ["RESULTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    settings = _make_variables(make, names)
    results = pathlib.Path(settings["RESULTS_DIR"])
    routed = pathlib.Path(settings["LOG_DIR"]) / "5_2_route.log"
    if not routed.is_file():
        raise FlowError(f"no detailed routing log at {routed}")
    violations = route_violations(routed.read_text())

    runs = []
    for corner in CORNERS:
        liberty = settings[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"the {corner} corner names {len(liberty)} Liberty files, expected one")
        environment = dict(os.environ,
                           HAYLET_LIBERTY=liberty[0],
                           HAYLET_ODB=str(results / "6_final.odb"),
                           HAYLET_SPEF=str(results / "6_final.spef"),
                           HAYLET_SDC=str((FLOW / "constraint.sdc").resolve()))
        log = WORK / f"sta_{corner}.log"
        _run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], log, environment)
        figures = timing_figures(log.read_text())
        print(f"seqflow: {corner}: setup {figures['setup_slack_ns']:.4f} ns, "
              f"hold {figures['hold_slack_ns']:.4f} ns", file=sys.stderr)
        runs.append(figures)

    print(f"seqflow: flow {seconds:.0f} s, {runs[0]['cells']} cells", file=sys.stderr)
    return worst(runs), violations


def main():
    try:
        slack, violations = run_flow()
    except (FlowError, OSError) as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {slack['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slack['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
