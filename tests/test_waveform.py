# ------------------------------------------------------------------
# test_waveform.py  Reading wrdata files
# ------------------------------------------------------------------
import pathlib

import pytest

from haylet import waveform

CASES = pathlib.Path(__file__).parent / "cases"


def test_reads_named_columns():
    record = waveform.read_wrdata(CASES / "wrdata_good.dat", ["vod", "vid"])
    assert list(record["time"]) == [0.0, 1e-6, 2e-6]
    assert list(record["vod"]) == [0.1, 0.2, 0.3]
    assert list(record["vid"]) == [-1.0, -2.0, -3.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "absent.dat", ["vod"])


def test_missing_column_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(CASES / "wrdata_good.dat", ["voc"])


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_row.dat", "wrdata_nan.dat"])
def test_garbled_file_fails(name):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(CASES / name, ["vod"])
