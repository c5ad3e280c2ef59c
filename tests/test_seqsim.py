# ------------------------------------------------------------------
# test_seqsim.py  Figures of the sequencer simulations
# ------------------------------------------------------------------
import pathlib

import pytest

from haylet import seqsim

CASES = pathlib.Path(__file__).parent / "cases"


def test_reads_the_count():
    text = (CASES / "seq_bench_good.log").read_text()
    assert seqsim.read_figure(text, "failures") == 3
    assert seqsim.read_figure(text, "checks") == 481486


def test_missing_line_fails():
    with pytest.raises(seqsim.BenchError):
        seqsim.read_figure((CASES / "seq_bench_cut.log").read_text(), "failures")


def test_garbled_count_fails():
    with pytest.raises(seqsim.BenchError):
        seqsim.read_figure((CASES / "seq_bench_garbled.log").read_text(), "failures")


def test_repeated_line_fails():
    text = (CASES / "seq_bench_good.log").read_text() * 2
    with pytest.raises(seqsim.BenchError):
        seqsim.read_figure(text, "failures")


def test_bench_that_does_not_compile_fails(tmp_path, monkeypatch):
    bench = tmp_path / "broken.sv"
    bench.write_text("module broken;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(seqsim, "RUNS", (("broken", str(bench), "failures"),))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert seqsim.main() != 0
