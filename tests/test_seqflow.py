# ------------------------------------------------------------------
# test_seqflow.py  Reports of the sequencer's flow
# ------------------------------------------------------------------
import pathlib

import pytest

from haylet import seqflow

CASES = pathlib.Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_last_count_of_the_router():
    assert seqflow.route_violations(read("seq_route_good.log")) == 2


@pytest.mark.parametrize("name", ["seq_route_unfinished.log", "seq_route_garbled.log"])
def test_route_log_without_a_final_count_fails(name):
    with pytest.raises(seqflow.FlowError):
        seqflow.route_violations(read(name))


def test_timing_figures():
    figures = seqflow.timing_figures(read("seq_sta_good.log"))
    assert figures == {"setup_slack_ns": 997.7631, "hold_slack_ns": 0.1063, "cells": 243}


def test_worst_over_corners():
    runs = [seqflow.timing_figures(read("seq_sta_good.log")),
            seqflow.timing_figures(read("seq_sta_negative.log"))]
    assert seqflow.worst(runs) == {"setup_slack_ns": 993.9555, "hold_slack_ns": -0.042}


@pytest.mark.parametrize("name", ["seq_sta_unconstrained.log", "seq_sta_cut.log",
                                  "seq_sta_garbled.log"])
def test_unreadable_timing_fails(name):
    with pytest.raises(seqflow.FlowError):
        seqflow.timing_figures(read(name))


def test_no_corner_fails():
    with pytest.raises(seqflow.FlowError):
        seqflow.worst([])


def test_missing_flow_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert seqflow.main() != 0
