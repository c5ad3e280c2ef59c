#!/usr/bin/env python3
# ------------------------------------------------------------------
# results_table.py  README results table from the sign-off tables
# ------------------------------------------------------------------
"""Run from the project root after `signoff run` on each configuration:

    python3 scripts/results_table.py RUN_NAME

Copies every row of build/signoff/NAME/spec/table.md, for each
configuration in signoff/, into the README and into the datasheet's
electrical characteristics, each between its own markers. RUN_NAME
names the run in the text above each table.
"""

import pathlib
import sys
import tomllib

BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
CONFIGS = ["haylet", "integ_a", "integ_b"]

# Drawn blocks, and the words for their extraction in each
# configuration
DRAWN = ["haylet_integ_a", "haylet_integ_b"]
EXTRACTED = {
    "haylet":  "extracted integrators A and B, other blocks schematic",
    "integ_a": "extracted integrator A",
    "integ_b": "extracted integrator B",
}
DATASHEET = "doc/datasheet.md"

# Benches that simulate no transistors, by what they run
NOT_SPICE = {
    "seq_sim":  "sequencer RTL in Icarus",
    "seq_flow": "sequencer routed by OpenROAD on sky130hd",
}

# Datasheet source of each netlist entry
SOURCE = {
    "extracted integrators A and B, other blocks schematic": "extracted core",
    "extracted integrator A": "extracted core",
    "extracted integrator B": "extracted core",
    "schematic": "schematic",
    "not built": "not built",
}


def config_text(config):
    """Rows and benches of a configuration, with the file it includes."""
    data = tomllib.loads(pathlib.Path(f"signoff/{config}.toml").read_text())
    if "include" in data:
        included = tomllib.loads(pathlib.Path(data["include"]).read_text())
        data["spec"] = included.get("spec", []) + data.get("spec", [])
    return data


def sources(config):
    """Netlist source of each row, by its about text.

    A row whose bench holds the filter or a drawn integrator runs the
    extracted layout of each integrator it holds, and the filter holds
    both. In the filter's configuration every other block stays
    schematic.
    """
    data = config_text(config)
    holds = {}
    for bench in data.get("bench", []):
        if "deck" in bench:
            text = pathlib.Path(bench["deck"]).read_text()
            holds[bench["name"]] = "haylet_filter" in text or any(name in text for name in DRAWN)
        else:
            holds[bench["name"]] = any(name in bench.get("cell", []) for name in DRAWN)
    found = {}
    for row in data["spec"]:
        bench = row["figure"].split(".")[0]
        if bench in NOT_SPICE and bench in holds:
            found[row["about"]] = NOT_SPICE[bench]
        elif bench == "model" and holds.get(bench):
            found[row["about"]] = "model against " + EXTRACTED[config]
        elif bench not in holds:
            found[row["about"]] = "not built"
        elif not holds[bench]:
            found[row["about"]] = "schematic"
        else:
            found[row["about"]] = EXTRACTED[config]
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


def source(netlists):
    """Short source word of a netlist entry, for the datasheet."""
    if netlists in SOURCE:
        return SOURCE[netlists]
    if netlists.startswith("model against"):
        return "model and extracted core"
    return netlists


def datasheet_table(run_name):
    lines = [f"The table below is copied by scripts/results_table.py from the tables of {run_name}. "
             "Each row gives the limit, the worst value over every corner and sample that the row "
             "runs, where that value falls, and the source of the figure.",
             "",
             "| Row | Limit | Worst | Unit | Corner or sample | Source | Status |",
             "|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        for cells in rows(config):
            _, about, limit, worst, unit, where, status, netlists = cells
            lines.append("| " + " | ".join([about, limit, worst, unit, where, source(netlists),
                                              status]) + " |")
    return "\n".join(lines)


def replace_between(path, text, begin, end):
    path = pathlib.Path(path)
    content = path.read_text()
    if begin not in content or end not in content:
        raise ValueError(f"{path} has no markers {begin}")
    head, rest = content.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + "\n" + text + "\n" + end + tail)


def table(run_name):
    lines = [f"The table below is copied by scripts/results_table.py from the tables of {run_name}. "
             "Each row gives the worst value over every corner and sample that the row runs, where it "
             "falls, its status as signoff prints it, and the netlists it simulated. signoff calls a "
             "row of the filter's configuration met on the schematic whenever any block in it is "
             "schematic, so the last column says where the extracted integrators were in the run.",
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
    try:
        replace_between("README.md", table(argv[1]), BEGIN, END)
        replace_between(DATASHEET, datasheet_table(argv[1]), "<!-- characteristics: begin -->",
                        "<!-- characteristics: end -->")
    except (OSError, ValueError) as error:
        print(f"results table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
