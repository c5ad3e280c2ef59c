# ------------------------------------------------------------------
# test_post.py  Bench figures from synthetic waveforms
# ------------------------------------------------------------------
import numpy as np
import pytest

from haylet import post, waveform


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def wakeup_record(tmp_path, ready_at, settle_tau):
    time = np.linspace(0, 450e-6, 45001)
    release = 5e-6
    pd = np.where(time < release, 1.8, 0.0)
    ready = np.where(time < ready_at, 0.0, 1.8)
    opened = 50e-6
    vod = np.where(time < opened, 0.0, 0.5 * (1 - np.exp(-(time - opened) / settle_tau)))
    voc = np.full_like(time, 0.9)
    write(tmp_path / "wakeup.dat", {"time": time, "vod": vod, "voc": voc, "pd": pd,
                                    "ready": ready, "dvdd": np.full_like(time, 1.8)})


def test_wakeup_ready_after_settling(tmp_path, capsys):
    wakeup_record(tmp_path, ready_at=210e-6, settle_tau=20e-6)
    post.wakeup(tmp_path)
    found = figures(capsys)
    valid = 50e-6 + 20e-6 * np.log(0.5 / 10e-3)
    assert found["t_wake_us"] == pytest.approx(205, abs=0.02)
    assert found["ready_after_settle_us"] == pytest.approx((210e-6 - valid) * 1e6, abs=0.02)


def test_wakeup_ready_before_settling(tmp_path, capsys):
    wakeup_record(tmp_path, ready_at=100e-6, settle_tau=20e-6)
    post.wakeup(tmp_path)
    found = figures(capsys)
    valid = 50e-6 + 20e-6 * np.log(0.5 / 10e-3)
    assert found["t_wake_us"] == pytest.approx((valid - 5e-6) * 1e6, abs=0.02)
    assert found["ready_after_settle_us"] < 0


def test_function_gain_and_attenuation(tmp_path, capsys):
    time = np.arange(0, 2.4e-3, 0.5e-6)
    vid = 0.2 * np.sin(2 * np.pi * 1e3 * time) + 0.05 * np.sin(2 * np.pi * 40e3 * time)
    vod = 0.1 * np.sin(2 * np.pi * 1e3 * time - 0.3) + 0.005 * np.sin(2 * np.pi * 40e3 * time - 2)
    write(tmp_path / "function.dat", {"time": time, "vod": vod, "vid": vid})
    post.function(tmp_path)
    found = figures(capsys)
    assert found["gain_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-3)
    assert found["gain_40k_db"] == pytest.approx(-20, abs=1e-3)


def test_missing_record_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        post.thd(tmp_path)
