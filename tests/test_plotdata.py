# ------------------------------------------------------------------
# test_plotdata.py  Curves and marks for the datasheet plots
# ------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

from haylet import plotdata

CASES = pathlib.Path(__file__).parent / "cases"
HEADER = "# THD sweep\ncorner,sel_5k,frequency_hz,amplitude_vpp,thd_db,status\n"


def write(path, columns):
    rows = np.column_stack([columns[name] for name in columns])
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def butterworth(tmp_path, f0):
    frequency = np.logspace(2, math.log10(200e3), 500)
    s = 1j * frequency / f0
    response = 1.0 / (s * s + math.sqrt(2.0) * s + 1.0)
    path = tmp_path / "ac.dat"
    write(path, {"frequency": frequency, "h_re": response.real,
                              "h_im": response.imag})
    return path


# ------------------------------------------------------------------
# Magnitude response
# ------------------------------------------------------------------
def test_f3db_of_butterworth(tmp_path):
    frequency, gain = plotdata.read_response(butterworth(tmp_path, 9.4e3))
    assert gain[0] == pytest.approx(0.0, abs=1e-3)
    # -3 dB exactly, not the half-power point, lies just under f0
    assert plotdata.f3db(frequency, gain) == pytest.approx(9.4e3 * (10 ** 0.3 - 1) ** 0.25, rel=1e-4)


def test_f3db_relative_to_passband():
    frequency = np.logspace(2, 5, 301)
    gain = -6.0 - 10.0 * np.log10(1.0 + (frequency / 1e3) ** 2)
    assert plotdata.f3db(frequency, gain) == pytest.approx(1e3, rel=1e-2)


def test_flat_response_fails():
    frequency = np.logspace(2, 5, 31)
    with pytest.raises(plotdata.PlotDataError):
        plotdata.f3db(frequency, np.zeros_like(frequency))


def test_response_without_its_columns_fails():
    with pytest.raises(plotdata.PlotDataError):
        plotdata.read_response(CASES / "wrdata_good.dat")


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_row.dat", "wrdata_nan.dat"])
def test_garbled_response_fails(name):
    with pytest.raises(plotdata.PlotDataError):
        plotdata.read_response(CASES / name)


# ------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------
def test_white_noise_total(tmp_path):
    frequency = np.logspace(math.log10(20), 4, 136)
    path = tmp_path / "noise.dat"
    write(path, {"frequency": frequency, "density": np.full_like(frequency, 400e-9)})
    frequency, density = plotdata.read_noise(path)
    assert plotdata.integrated_rms(frequency, density) == pytest.approx(400e-9 * math.sqrt(9980))
    assert plotdata.density_at(frequency, density, 1e3) == pytest.approx(400e-9)


def test_density_between_points():
    frequency = np.array([100.0, 10e3])
    density = np.array([1e-6, 1e-7])
    assert plotdata.density_at(frequency, density, 1e3) == pytest.approx(math.sqrt(1e-13))


def test_density_outside_record_fails():
    with pytest.raises(plotdata.PlotDataError):
        plotdata.density_at(np.array([20.0, 10e3]), np.array([1e-7, 1e-7]), 20e3)


# ------------------------------------------------------------------
# Run folders and printed figures
# ------------------------------------------------------------------
def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plotdata.PlotDataError, match="no run folder"):
        plotdata.run_folder("ac", "tt", runs=tmp_path)


def test_run_folder_found(tmp_path):
    folder = tmp_path / "haylet.sim.noise" / "spec" / "noise" / "ss_hot"
    folder.mkdir(parents=True)
    assert plotdata.run_folder("noise", "ss_hot", runs=tmp_path) == folder


def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: Haylet\nf3db                =  9.477480e+03 at= 1\n"
                   "f3db_khz = 9.47748\npeak_db = 0.000350026\n")
    figures = plotdata.read_figures(log)
    assert figures == {"f3db_khz": 9.47748, "peak_db": 0.000350026}
    with pytest.raises(plotdata.PlotDataError):
        plotdata.figure(figures, "vn_uvrms", log)
    with pytest.raises(plotdata.PlotDataError):
        plotdata.read_figures(tmp_path / "absent.log")


# ------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------
def test_wakeup_events(tmp_path):
    time = np.linspace(0, 300e-6, 3001)
    pd = np.where(time < 5e-6, 1.8, 0.0)
    clamp = np.where((time > 1e-6) & (time < 40e-6), 1.8, 0.0)
    ready = np.where(time > 200e-6, 1.8, 0.0)
    vod = np.where(time < 40e-6, 0.0, 0.5 * (1.0 - np.exp(-(time - 40e-6) / 20e-6)))
    write(tmp_path / "wakeup.dat", {"time": time, "vod": vod, "voc": np.full_like(time, 0.9),
                                            "pd": pd, "ready": ready, "dvdd": np.full_like(time, 1.8)})
    write(tmp_path / "clamp.dat", {"time": time, "clamp_b": clamp})

    record = plotdata.read_wakeup(tmp_path)
    assert record["opened_s"] == pytest.approx(35e-6, abs=0.2e-6)
    assert record["ready_s"] == pytest.approx(195e-6, abs=0.2e-6)
    assert record["valid_s"] == pytest.approx(35e-6 + 20e-6 * math.log(50), abs=0.2e-6)
    assert record["time"][0] == pytest.approx(-5e-6, abs=0.1e-6)


def test_wakeup_without_clamp_record_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write(tmp_path / "wakeup.dat", {"time": time, "vod": time, "pd": time,
                                            "ready": time, "dvdd": time})
    with pytest.raises(plotdata.PlotDataError, match="clamp.dat"):
        plotdata.read_wakeup(tmp_path)


# ------------------------------------------------------------------
# THD sweep of the model
# ------------------------------------------------------------------
def test_small_thd_sweep():
    curves, failed, comment = plotdata.read_thd_sweep(CASES / "thd_sweep_small.csv")
    assert failed == 2
    assert comment.startswith("THD of the Verilog-A model")
    assert set(curves) == {("tt", 0, 1e3), ("tt", 0, 3e3), ("ss_cold", 0, 1e3),
                           ("ss_cold", 0, 5e3), ("tt", 1, 1e3), ("ss_cold", 1, 1e3)}
    amplitude, thd = curves[("ss_cold", 0, 5e3)]
    assert list(amplitude) == [0.1, 1.0]
    assert list(thd) == [-130.5, -110.0]
    amplitude, thd = curves[("tt", 1, 1e3)]
    assert list(amplitude) == [0.1, 1.0]
    assert list(thd) == [-132.8, -116.1]


@pytest.mark.parametrize("text", [
    "corner,sel_5k,frequency_hz,amplitude_vpp,thd_db,status\ntt,0,1000,1.0,-120,ok\n",
    "# THD sweep\ncorner,frequency_hz,amplitude_vpp,thd_db,status\ntt,1000,1.0,-120,ok\n",
    HEADER + "tt,0,1000,1.0,-120\n",
    HEADER + "tt,0,1000,1.0,,ok\n",
    HEADER + "tt,0,1000,1.0,-120,clipped\n",
    HEADER + "tt,0,1 kHz,1.0,-120,ok\n",
    HEADER + "tt,0,1000,1.0,nan,ok\n",
    HEADER + "tt,0,1000,1.0,,clipped\n",
    HEADER + "tt,5k,1000,1.0,-120,ok\n",
    HEADER + "tt,,1000,1.0,-120,ok\n",
    "",
])
def test_garbled_thd_sweep_fails(tmp_path, text):
    path = tmp_path / "thd_sweep.csv"
    path.write_text(text)
    with pytest.raises(plotdata.PlotDataError):
        plotdata.read_thd_sweep(path)


def test_missing_thd_sweep_fails(tmp_path):
    with pytest.raises(plotdata.PlotDataError, match="no such file"):
        plotdata.read_thd_sweep(tmp_path / "thd_sweep.csv")


# ------------------------------------------------------------------
# Mode change
# ------------------------------------------------------------------
def mode_change_record(tmp_path, ready_again):
    time = np.linspace(0.0, 1e-3, 2001)
    step, unready, leave = 300e-6, 301e-6, 303e-6
    settle_tau = 40e-6
    vod = np.where(time < leave, 0.4, 0.4 - 0.2 * np.exp(-(time - leave) / settle_tau))
    ready = np.where((time >= unready) & (time < ready_again), 0.0, 1.8)
    sel = np.where(time < step, 0.0, 1.8)
    columns = {"time": time, "outp": 0.9 + vod / 2, "outn": 0.9 - vod / 2, "vod": vod,
               "voc": np.full_like(time, 0.9), "ready": ready, "sel_5k": sel,
               "bias_ok": np.full_like(time, 1.8), "mode_5k": np.roll(sel, 6),
               "dvdd": np.full_like(time, 1.8)}
    write(tmp_path / "mode_change.dat", columns)
    return tmp_path


def test_mode_change_events(tmp_path):
    record = plotdata.read_mode_change(mode_change_record(tmp_path, 800e-6))
    assert record["to_5k"]
    assert record["unready_s"] == pytest.approx(1e-6, abs=0.6e-6)
    assert record["left_s"] == pytest.approx(3e-6, abs=0.6e-6)
    # 0.2 V decays to 10 mV in ln(20) time constants
    assert record["valid_s"] == pytest.approx(3e-6 + 40e-6 * math.log(20), abs=1e-6)
    assert record["ready_s"] == pytest.approx(500e-6, abs=0.6e-6)


def test_mode_change_without_ready_again_fails(tmp_path):
    with pytest.raises(plotdata.PlotDataError):
        plotdata.read_mode_change(mode_change_record(tmp_path, 2e-3))
