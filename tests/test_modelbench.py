# ------------------------------------------------------------------
# test_modelbench.py  Netlist edits, deck filling and log reading
# ------------------------------------------------------------------
import pathlib

import pytest

from haylet import modelbench

CASES = pathlib.Path(__file__).parent / "cases"


def split_lines():
    return modelbench.split_ota((CASES / "ota_two_stage.spice").read_text()).splitlines()


def test_split_brings_out_both_stages():
    lines = split_lines()
    assert lines[0] == (".subckt haylet_ota_split avdd avss pd vcm ibias inp inn outp outn "
                        "g1 g2 gate1 gate2")
    assert lines[-1] == ".ends haylet_ota_split"


def test_split_moves_only_the_second_stage_gates():
    lines = split_lines()
    assert "xm5 outp gate1 avdd2 avdd sky130_fd_pr__pfet_01v8_lvt w=144 l=1.2" in lines
    assert "xm6 outn gate2 avdd2 avdd sky130_fd_pr__pfet_01v8_lvt w=144 l=1.2" in lines
    assert "xsg1 g1 pdb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5" in lines
    assert "xrz1 g1 z1 avss sky130_fd_pr__res_high_po_1p41 l=90" in lines


def test_split_of_a_one_stage_ota_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.split_ota((CASES / "ota_netlist.spice").read_text())


def test_mismatch_header_sets_switch_and_seed():
    header = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = modelbench.mismatch_header(header, 11)
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert "MC_MM_SWITCH=0" not in text
    assert [line for line in text.splitlines() if "seed" in line] == [".option seed=11"]


def test_header_without_mismatch_switch_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.mismatch_header("* tt\n.temp 27\n", 11)


def test_figures_from_a_log():
    log = (CASES / "model_log.txt").read_text()
    assert modelbench.figure(log, "vg0_v") == pytest.approx(1.30383)
    assert modelbench.figure(log, "ripple_p", 2) == [pytest.approx(1.5e-3), pytest.approx(-2e-4)]


@pytest.mark.parametrize("name, count", [("c_unit_f", 1), ("ripple_n", 2), ("vg0_v", 2)])
def test_missing_or_garbled_figure_fails(name, count):
    log = (CASES / "model_log.txt").read_text()
    with pytest.raises(modelbench.BenchError):
        modelbench.figure(log, name, count)


# ------------------------------------------------------------------
# Deck filling
# ------------------------------------------------------------------
def test_fill_writes_after_title_and_banner():
    lines = modelbench.fill(CASES / "model_deck.sp", [".param vdd = 1.8", ".include x.spice"])
    lines = lines.splitlines()
    assert lines[0] == "Haylet test deck for the model bench's filling"
    assert lines[1:4] == ["* " + "-" * 66, "* model_deck.sp  Small deck for the filling tests",
                          "* " + "-" * 66]
    assert lines[5:7] == [".param vdd = 1.8", ".include x.spice"]
    assert lines[-2:] == ["xdut avdd 0 vcm inp inn outp outn haylet_dut", ".end"]


def test_deck_without_title_fails():
    with pytest.raises(modelbench.BenchError, match="title"):
        modelbench.fill(CASES / "model_deck_untitled.sp", [])


@pytest.mark.parametrize("case, expected", [("integ_b_listed.spice", True),
                                            ("integ_b_named_alike.spice", False),
                                            ("ota_two_stage.spice", False)])
def test_integrator_b_found_by_its_subcircuit(case, expected):
    text = (CASES / case).read_text()
    assert modelbench.has_subcircuit(text, "haylet_integ_b") is expected


def test_filter_includes_integrator_b_only_when_not_listed():
    header = pathlib.Path("/runs/header.spice")
    own = modelbench.transistor_filter(header, CASES / "ota_two_stage.spice", 1)
    listed = modelbench.transistor_filter(header, CASES / "integ_b_listed.spice", 1)
    schematic = f".include {modelbench.ROOT / 'cells' / 'haylet_integ_b.spice'}"
    assert own[:3] == [f".include {header}", f".include {CASES / 'ota_two_stage.spice'}",
                       schematic]
    assert schematic not in listed
    assert own[-1] == listed[-1] == ".param sel_5k = 1"
    assert own[1:] != listed[1:]


def test_model_filter_card_carries_the_mode():
    params = {key: 1.0 for key in modelbench.MODEL_KEYS["haylet_filter_model"]}
    params.update(modelbench.COUNTS, sel_5k=1, vsupply=1.62)
    lines = modelbench.model_filter(pathlib.Path("/build/haylet_filter.osdi"), params)
    assert lines[:3] == [".control", "pre_osdi /build/haylet_filter.osdi", ".endc"]
    card = lines[3].split()
    assert card[:3] == [".model", "haylet_model", "haylet_filter_model"]
    assert {"c_units=20", "c_added_units=20", "sel_5k=1"} <= set(card)
    assert lines[4] == ".param vdd = 1.62"
    assert lines[5].endswith("benches/model/filter_model.inc")


def test_every_bench_deck_has_a_title():
    for deck in sorted(modelbench.DECKS.glob("*.sp")):
        text = modelbench.fill(deck, [".param sel_5k = 0"])
        assert text.splitlines()[0].startswith("Haylet ")
        assert ".param sel_5k = 0" in text.splitlines()
