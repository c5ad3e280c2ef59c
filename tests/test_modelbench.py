# ------------------------------------------------------------------
# test_modelbench.py  Netlist edits and log reading of the model bench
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
