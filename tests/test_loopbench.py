# ------------------------------------------------------------------
# test_loopbench.py  Opening the OTA loops in a netlist
# ------------------------------------------------------------------
import pathlib

import pytest

from haylet import loopbench

CASES = pathlib.Path(__file__).parent / "cases"


def opened():
    return loopbench.open_loops((CASES / "ota_netlist.spice").read_text()).splitlines()


def test_input_gates_move_to_break_nets():
    lines = opened()
    assert "xm1 d1 inp_brk tail avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2" in lines
    assert any(line.startswith("xm2 d2 inn_brk tail avss") for line in lines)


def test_cmfb_gates_move_but_not_the_diode():
    lines = opened()
    assert any(line.startswith("xm3 d1 cmfb_brk avdd") for line in lines)
    assert any(line.startswith("xm4 d2 cmfb_brk avdd") for line in lines)
    assert any(line.startswith("xm5 cmfb cmfb avdd") for line in lines)


def test_other_subcircuits_untouched():
    assert "xm0 a inp b b sky130_fd_pr__nfet_01v8 w=1 l=1" in opened()


def test_ports_copied_for_the_return_side():
    lines = opened()
    ends = lines.index(".ends haylet_ota")
    assert lines[ends - 2:ends] == ["vret_inp inp inp_ret 0", "vret_inn inn inn_ret 0"]


def test_netlist_without_cmfb_fails():
    text = (CASES / "ota_netlist.spice").read_text().replace("cmfb", "vbp")
    with pytest.raises(loopbench.BenchError):
        loopbench.open_loops(text)


def test_netlist_without_ota_fails():
    with pytest.raises(loopbench.BenchError):
        loopbench.open_loops("* empty\n")
