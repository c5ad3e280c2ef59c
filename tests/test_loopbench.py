# ------------------------------------------------------------------
# test_loopbench.py  Opening the OTA loops in a netlist
# ------------------------------------------------------------------
import pathlib

import pytest

from haylet import loopbench

CASES = pathlib.Path(__file__).parent / "cases"


def flat_text():
    return "".join((CASES / name).read_text()
                   for name in ["ota_netlist.spice", "integ_a_flat.spice", "integ_b_flat.spice"])


def schematic_text():
    return "".join((CASES / name).read_text()
                   for name in ["integ_a_schematic.spice", "integ_b_schematic.spice"])


def opened():
    return loopbench.open_loops(flat_text()).splitlines()


def body(lines, cell):
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {cell} ")))
    end = lines.index(f".ends {cell}", start)
    return lines[start:end]


def test_other_subcircuits_untouched():
    lines = opened()
    assert "xm0 a inp b b sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    assert "xm1 d1 inp tail avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2" in lines
    assert any(line.startswith("xm3 d1 cmfb avdd") for line in lines)


def test_netlist_without_cmfb_fails():
    text = flat_text().replace("xota_cmfb", "xota_vbp")
    with pytest.raises(loopbench.BenchError):
        loopbench.open_loops(text)


def test_netlist_without_ota_fails():
    with pytest.raises(loopbench.BenchError):
        loopbench.open_loops("* empty\n")


def test_netlist_without_integrator_fails():
    with pytest.raises(loopbench.BenchError):
        loopbench.open_loops((CASES / "ota_netlist.spice").read_text())


def test_netlist_without_integrator_b_fails():
    text = (CASES / "ota_netlist.spice").read_text() + (CASES / "integ_a_flat.spice").read_text()
    with pytest.raises(loopbench.BenchError):
        loopbench.open_loops(text)


# ------------------------------------------------------------------
# Integrator A, extracted and flat
# ------------------------------------------------------------------
def test_flat_integrator_opens_at_virtual_grounds():
    lines = body(opened(), "haylet_integ_a")
    assert sum(line.startswith("X0 xota_g1 gp_brk ") for line in lines) == 1
    assert sum(line.startswith("X1 xota_g2 gn_brk ") for line in lines) == 1
    assert sum(line.startswith("X2 xota_g1 gp_brk ") for line in lines) == 1
    assert "vret_gp gp gp_ret 0" in lines and "vret_gn gn gn_ret 0" in lines


def test_flat_integrator_cmfb_diode_stays_closed_either_way_round():
    lines = body(opened(), "haylet_integ_a")
    assert any(line.startswith("X4 xota_g1 xota_cmfb_brk avdd") for line in lines)
    assert any(line.startswith("X5 avdd xota_cmfb_brk xota_g2") for line in lines)
    assert any(line.startswith("X6 avdd xota_cmfb xota_cmfb") for line in lines)


def test_flat_integrator_keeps_dummies_and_parasitics():
    lines = body(opened(), "haylet_integ_a")
    assert any(line.startswith("X3 avss avss avss avss") for line in lines)
    assert "C0 gp avss 1.5f" in lines


# ------------------------------------------------------------------
# Integrator B, extracted and flat
# ------------------------------------------------------------------
def test_flat_integrator_b_opens_at_virtual_grounds():
    lines = body(opened(), "haylet_integ_b")
    assert any(line.startswith("X3 xota_tail gn_brk xota_g2 avss") for line in lines)
    assert any(line.startswith("X4 xota_tail gp_brk xota_g1 avss") for line in lines)
    assert "vret_gp gp gp_ret 0" in lines and "vret_gn gn gn_ret 0" in lines


def test_flat_integrator_b_cmfb_and_switches():
    lines = body(opened(), "haylet_integ_b")
    assert any(line.startswith("X9 avdd xota_cmfb_brk xota_g1 avdd") for line in lines)
    assert any(line.startswith("X11 xota_cmfb xota_cmfb avdd avdd") for line in lines)
    assert any(line.startswith("X12 gn m5 tp avss") for line in lines)
    assert "C0 gn avss 2.1f" in lines


# ------------------------------------------------------------------
# Integrator A as the schematic has it
# ------------------------------------------------------------------
@pytest.mark.parametrize("cell", ["haylet_integ_a", "haylet_integ_b"])
def test_schematic_integrator_is_flattened_then_opened(cell):
    lines = body(loopbench.open_loops(schematic_text()).splitlines(), cell)
    assert any(line.startswith("xota_xm1 xota_g1 gp_brk xota_tail avss") for line in lines)
    assert any(line.startswith("xota_xm2 xota_g2 gn_brk xota_tail avss") for line in lines)
    assert any(line.startswith("xota_xl1 xota_g1 xota_cmfb_brk avdd") for line in lines)
    assert any(line.startswith("xota_xd1 xota_cmfb xota_cmfb avdd") for line in lines)
    assert any(line.startswith("xota_xcs1 xota_cms outp ") for line in lines)
    assert not any(line.split()[-1:] == ["haylet_ota"] for line in lines)


def test_instance_with_wrong_node_count_fails():
    text = schematic_text().replace(
        "xota avdd avss pd vcm ibias gp gn outp outn haylet_ota",
        "xota avdd avss pd vcm ibias gp gn outp haylet_ota", 1)
    with pytest.raises(loopbench.BenchError):
        loopbench.open_loops(text)


# ------------------------------------------------------------------
# Injections and worst picks
# ------------------------------------------------------------------
def test_differential_injections_have_opposite_signs():
    control = loopbench._control().splitlines()
    for key, path, positive, negative in [("a", "xdut.xfilter.xia", "gp", "gn"),
                                          ("b", "xdut.xfilter.xib", "gp", "gn")]:
        assert f"alter @vinj_{key}_p[acmag] = 0.5" in control
        assert f"alter @vinj_{key}_n[acmag] = -0.5" in control
        assert (f"let tv = -(v({path}.{positive}_ret) - v({path}.{negative}_ret)) / "
                f"(v({path}.{positive}_brk) - v({path}.{negative}_brk))") in control


def test_injection_sources_run_from_return_to_gate():
    lines = loopbench._injections().splitlines()
    assert "vinj_a_p xdut.xfilter.xia.gp_brk xdut.xfilter.xia.gp_ret dc 0 ac 0" in lines
    assert "vinj_a_c xdut.xfilter.xia.xota_cmfb_brk xdut.xfilter.xia.xota_cmfb dc 0 ac 0" in lines
    assert "iinj_b_c 0 xdut.xfilter.xib.xota_cmfb_brk dc 0 ac 0" in lines


@pytest.mark.parametrize("worse", ["a", "b"])
def test_worst_margin_and_crossing_either_order(worse):
    better = "b" if worse == "a" else "a"
    margins = {(worse, "dm"): 50.0, (better, "dm"): 70.0,
               (worse, "cm"): 55.0, (better, "cm"): 80.0}
    crossings = {(worse, "dm"): 2e6, (better, "dm"): 3e6,
                 (worse, "cm"): 4e5, (better, "cm"): 6e5}
    figures = loopbench.summarize(margins, crossings, 1e4)
    assert figures["dm_pm_deg"] == 50.0
    assert figures["cm_pm_deg"] == 55.0
    assert figures["dm_ugf_mhz"] == pytest.approx(2.0)
    assert figures["cm_ugf_khz"] == pytest.approx(400.0)
    assert figures["gbw_over_f0"] == pytest.approx(200.0)
    assert figures[f"dm_pm_{worse}_deg"] == 50.0


# ------------------------------------------------------------------
# Mode parameter
# ------------------------------------------------------------------
@pytest.mark.parametrize("text, mode", [(None, 0), ("0", 0), ("1.0", 1), ("1", 1)])
def test_mode_from_environment(monkeypatch, text, mode):
    if text is None:
        monkeypatch.delenv("SIGNOFF_SEL_5K", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEL_5K", text)
    assert loopbench.mode_from_environment() == mode


@pytest.mark.parametrize("text", ["0.5", "2", "high"])
def test_mode_other_than_zero_or_one_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_SEL_5K", text)
    with pytest.raises(loopbench.BenchError):
        loopbench.mode_from_environment()


def test_filter_deck_passes_the_mode(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(flat_text())
    deck = loopbench.filter_deck("header.spice", netlist, "title", "", "", 1)
    assert "xdut avdd 0 dvdd 0 vcm inp inn outp outn haylet_on sel=1" in deck.splitlines()


# ------------------------------------------------------------------
# Integrator B's schematic in the filter deck
# ------------------------------------------------------------------
def includes(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    deck = loopbench.filter_deck("header.spice", netlist, "title", "", "")
    return [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]


def test_filter_deck_keeps_the_netlist_integrator_b(tmp_path):
    found = includes(tmp_path, flat_text())
    assert not any(path.endswith("haylet_integ_b.spice") for path in found)
    assert found[:2] == ["header.spice", str(tmp_path / "cells.spice")]
    assert found[-2].endswith("cells/haylet_filter.spice")


def test_filter_deck_adds_the_schematic_without_one(tmp_path):
    text = (CASES / "ota_netlist.spice").read_text() + (CASES / "integ_a_flat.spice").read_text()
    found = includes(tmp_path, text)
    assert found[2].endswith("cells/haylet_integ_b.spice")
