# ------------------------------------------------------------------
# seqsim.py  Sequencer bench and reset test in Icarus
# ------------------------------------------------------------------
"""Run as `python3 -m haylet.seqsim` from the project root.

Both simulations are built and run in $SIGNOFF_DIR, or in build/seq
without it, and their logs are kept there.
"""

import os
import pathlib
import re
import subprocess
import sys

RTL = "rtl/haylet_seq.sv"
RUNS = (
    ("bench", "benches/seq/haylet_seq_tb.sv", "failures"),
    ("reset", "benches/seq/haylet_seq_reset.sv", "unknown_outputs"),
)
MESSAGES_SHOWN = 20


class BenchError(RuntimeError):
    """A simulation failed to build or run, or left out its figure."""


def read_figure(text, name):
    """The integer printed once as `name = N` in a simulation log."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times, expected once")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} is not a count: {found[0]!r}")
    return int(found[0])


def simulate(work, name, bench, figure):
    image = work / f"haylet_seq_{name}.vvp"
    log = work / f"haylet_seq_{name}.log"
    iverilog = os.environ.get("IVERILOG", "iverilog")
    vvp = os.environ.get("VVP", "vvp")

    built = subprocess.run([iverilog, "-g2012", "-o", str(image), RTL, bench],
                           capture_output=True, text=True)
    if built.returncode != 0:
        log.write_text(built.stdout + built.stderr)
        raise BenchError(f"{bench} does not compile:\n{built.stderr}")

    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{bench} stopped with code {ran.returncode}:\n{ran.stderr}")

    messages = [line for line in ran.stdout.splitlines()
                if line.startswith(("FAIL", "UNKNOWN"))]
    return read_figure(ran.stdout, figure), messages


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/seq"))
    work.mkdir(parents=True, exist_ok=True)

    try:
        results = [(figure, *simulate(work, name, bench, figure))
                   for name, bench, figure in RUNS]
    except (BenchError, OSError) as error:
        print(f"seqsim: {error}", file=sys.stderr)
        return 1

    for figure, value, messages in results:
        for line in messages[:MESSAGES_SHOWN]:
            print(line, file=sys.stderr)
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
