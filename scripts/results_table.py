#!/usr/bin/env python3
# ------------------------------------------------------------------
# results_table.py  README results table from the sign-off tables
# ------------------------------------------------------------------
"""Run from the project root after `signoff run` on each configuration:

    python3 scripts/results_table.py RUN_NAME

Copies every row of build/signoff/NAME/spec/table.md, for each
configuration in signoff/, into the README between its results
markers. RUN_NAME names the run in the text above the table.
"""

import pathlib
import sys

BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
CONFIGS = ["haylet", "integ_a"]


def rows(config):
    path = pathlib.Path("build/signoff") / config / "spec" / "table.md"
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ValueError(f"{path}: no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    wanted = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {missing}")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: row of {len(cells)} cells: {line}")
        record = dict(zip(header, cells))
        found.append([config] + [record[name] for name in wanted])
    return found


def table(run_name):
    lines = [f"The table below is copied by scripts/results_table.py from the tables of {run_name}. "
             "Each row gives the worst value over every corner and sample that the row runs, where it "
             "falls, and whether it comes from the schematic or the extracted core.",
             "",
             "| Configuration | Row | Limit | Worst | Unit | Where | Status |",
             "|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        lines += ["| " + " | ".join(cells) + " |" for cells in rows(config)]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    readme = pathlib.Path("README.md")
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print("README.md has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + table(argv[1]) + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
