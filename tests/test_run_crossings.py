# ------------------------------------------------------------------
# test_run_crossings.py  Crossings runner: misses and netlists
# ------------------------------------------------------------------
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("run_crossings", ROOT / "scripts/run_crossings.py")
run_crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_crossings)

MET = "row f3db_5k, met on the schematic: 6.07511 kHz (at least 3.5, at most 6.5) at x sel_5k=1"
MISSED = "row brownout_ramp_returns_5k, missed on the schematic: 15 (at least 1, at most 1) at x"
UNMEASURED = "row mode_change_ready_5k, not measured: 1 of 1 runs gave no value: at x to_5k=1"
NETLISTS = "Not a sign-off. Schematic of haylet_bias, haylet_pdn, haylet_ota; runs in build/x"


def test_missed_and_unmeasured_rows_are_picked():
    lines = ["ac x: f3db_khz=6.0751", MET, MISSED, UNMEASURED, NETLISTS]
    assert run_crossings.missed_rows(lines) == [MISSED, UNMEASURED]


def test_drawn_block_taken_from_its_schematic_is_found():
    lines = ["integ_a x: fc_khz=6", "Not a sign-off. Schematic of haylet_bias, haylet_integ_a; runs"]
    assert run_crossings.names_drawn(lines, ["haylet_integ_a"]) == ["haylet_integ_a"]
    assert run_crossings.names_drawn([NETLISTS], ["haylet_integ_a"]) == []


def test_config_chain_gives_drawn_and_included_blocks():
    drawn, included = run_crossings.netlists()
    assert "haylet_integ_a" in drawn and "haylet_integ_b" in drawn
    assert set(drawn).isdisjoint(included)


def test_misses_are_listed_with_their_cause(tmp_path):
    results = [
        ("ac", "x_fast_hot_low_supply", False, ["ac x: f3db_khz=6.0751", MET, NETLISTS]),
        ("brownout_ramp", "x_fast_hot_low_supply", False, ["b x: mode_returns=15", MISSED]),
        ("no_dvdd", "x_slow_low_cold", True, ["timed out after 3600 s"]),
    ]
    output = tmp_path / "results.md"
    run_crossings.write(output, results, ["haylet_integ_a"], ["haylet_top"])
    text = output.read_text()
    misses = text.split("## Misses", 1)[1].split("## ac at", 1)[0]
    assert "brownout_ramp at x_fast_hot_low_supply. Cause: Haylet design failures" in misses
    assert f"`{MISSED}`" in misses
    assert "no_dvdd at x_slow_low_cold. Cause: not yet found" in misses
    assert "ac at" not in misses
    assert "## brownout_ramp at x_fast_hot_low_supply (rows missed)" in text
    assert "## no_dvdd at x_slow_low_cold (run failed)" in text
    assert "haylet_top is not a listed block" in text


def test_no_misses_says_so(tmp_path):
    output = tmp_path / "results.md"
    run_crossings.write(output, [("ac", "x", False, ["ac x: f3db_khz=6", MET])], [], [])
    assert "Every case ran, and every row on it was met or measured." in output.read_text()
