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
import tomllib

BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
CONFIGS = ["haylet", "integ_a"]
DRAWN = "haylet_integ_a"


def config_text(config):
    """Rows and benches of a configuration, with the file it includes."""
    data = tomllib.loads(pathlib.Path(f"signoff/{config}.toml").read_text())
    if "include" in data:
        included = tomllib.loads(pathlib.Path(data["include"]).read_text())
        data["spec"] = included.get("spec", []) + data.get("spec", [])
    return data


def sources(config):
    """Netlist source of each row, by its about text.

    A row whose bench holds integrator A runs its extracted layout. In
    the filter's configuration every other block stays schematic.
    """
    data = config_text(config)
    holds = {}
    for bench in data.get("bench", []):
        if "deck" in bench:
            text = pathlib.Path(bench["deck"]).read_text()
            holds[bench["name"]] = "haylet_filter" in text or "haylet_integ_a" in text
        else:
            holds[bench["name"]] = DRAWN in bench.get("cell", [])
    found = {}
    for row in data["spec"]:
        bench = row["figure"].split(".")[0]
        if bench not in holds:
            found[row["about"]] = "not built"
        elif not holds[bench]:
            found[row["about"]] = "schematic"
        elif config == "haylet":
            found[row["about"]] = "extracted integrator A, other blocks schematic"
        else:
            found[row["about"]] = "extracted integrator A"
    return found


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
    netlists = sources(config)
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: row of {len(cells)} cells: {line}")
        record = dict(zip(header, cells))
        if record["Row"] not in netlists:
            raise ValueError(f"{path}: row {record['Row']} is in no configuration")
        found.append([config] + [record[name] for name in wanted] + [netlists[record["Row"]]])
    return found


def table(run_name):
    lines = [f"The table below is copied by scripts/results_table.py from the tables of {run_name}. "
             "Each row gives the worst value over every corner and sample that the row runs, where it "
             "falls, its status as signoff prints it, and the netlists it simulated. signoff calls a "
             "row of the filter's configuration met on the schematic whenever any block in it is "
             "schematic, so the last column says where the extracted integrator A was in the run.",
             "",
             "| Configuration | Row | Limit | Worst | Unit | Where | Status | Netlists |",
             "|---|---|---|---|---|---|---|---|"]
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
