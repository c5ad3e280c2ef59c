# ------------------------------------------------------------------
# test_post.py  Bench figures from synthetic waveforms
# ------------------------------------------------------------------
import numpy as np
import pytest

from haylet import post, settle, waveform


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


def wakeup_record(tmp_path, ready_at, settle_tau, common_tau=None, pd_pulse=None):
    time = np.linspace(0, 450e-6, 45001)
    release = 5e-6
    pd = np.where(time < release, 1.8, 0.0)
    if pd_pulse is not None:
        pd = np.where((time >= pd_pulse[0]) & (time < pd_pulse[1]), 1.8, pd)
    ready = np.where(time < ready_at, 0.0, 1.8)
    opened = 50e-6
    vod = np.where(time < opened, 0.0, 0.5 * (1 - np.exp(-(time - opened) / settle_tau)))
    if common_tau is None:
        voc = np.full_like(time, 0.9)
    else:
        voc = np.where(time < opened, 0.8, 0.9 - 0.1 * np.exp(-(time - opened) / common_tau))
    write(tmp_path / "wakeup.dat", {"time": time, "vod": vod, "voc": voc, "pd": pd,
                                    "ready": ready, "dvdd": np.full_like(time, 1.8)})


def entry(tau, step):
    """Time at which an exponential step enters the 10 mV window about
    its value at the end of the 450 us record."""
    left = step * np.exp(-400e-6 / tau)
    return 50e-6 + tau * np.log(step / (10e-3 + left))


def test_wakeup_ready_after_settling(tmp_path, capsys):
    wakeup_record(tmp_path, ready_at=210e-6, settle_tau=20e-6)
    post.wakeup(tmp_path)
    found = figures(capsys)
    assert found["t_wake_us"] == pytest.approx(205, abs=0.02)
    assert found["ready_after_settle_us"] == pytest.approx(
        (210e-6 - entry(20e-6, 0.5)) * 1e6, abs=0.02)


def test_wakeup_ready_before_settling(tmp_path, capsys):
    wakeup_record(tmp_path, ready_at=100e-6, settle_tau=20e-6)
    post.wakeup(tmp_path)
    found = figures(capsys)
    assert found["t_wake_us"] == pytest.approx((entry(20e-6, 0.5) - 5e-6) * 1e6, abs=0.02)
    assert found["ready_after_settle_us"] < 0


def test_wakeup_common_mode_settling_last(tmp_path, capsys):
    wakeup_record(tmp_path, ready_at=100e-6, settle_tau=10e-6, common_tau=60e-6)
    post.wakeup(tmp_path)
    found = figures(capsys)
    assert entry(60e-6, 0.1) > entry(10e-6, 0.5)
    assert found["t_valid_us"] == pytest.approx((entry(60e-6, 0.1) - 5e-6) * 1e6, abs=0.02)


def test_wakeup_common_mode_settling_first(tmp_path, capsys):
    wakeup_record(tmp_path, ready_at=100e-6, settle_tau=30e-6, common_tau=5e-6)
    post.wakeup(tmp_path)
    found = figures(capsys)
    assert entry(5e-6, 0.1) < entry(30e-6, 0.5)
    assert found["t_valid_us"] == pytest.approx((entry(30e-6, 0.5) - 5e-6) * 1e6, abs=0.02)


def test_wakeup_from_last_release_of_pd(tmp_path, capsys):
    wakeup_record(tmp_path, ready_at=320e-6, settle_tau=20e-6, pd_pulse=(150e-6, 160e-6))
    post.wakeup(tmp_path)
    found = figures(capsys)
    assert found["t_ready_us"] == pytest.approx(160, abs=0.02)
    assert found["t_wake_us"] == pytest.approx(160, abs=0.02)


def test_wakeup_without_ready_fails(tmp_path):
    wakeup_record(tmp_path, ready_at=1.0, settle_tau=20e-6)
    with pytest.raises(settle.SettleError):
        post.wakeup(tmp_path)


def test_thd_known_harmonics(tmp_path, capsys):
    time = np.arange(0, 2e-3 + 0.125e-6, 0.25e-6)
    tone = 2 * np.pi * 1e3 * time
    base = 0.5 * np.sin(tone)
    coarse = base + 0.5e-4 * np.sin(3 * tone) + 0.5e-4 * np.sin(2 * tone + 1)
    fine = base + 0.5e-4 * np.sin(3 * tone)
    write(tmp_path / "thd.dat", {"time": time, "vod": coarse})
    write(tmp_path / "thd_fine.dat", {"time": time, "vod": fine})
    post.thd(tmp_path)
    found = figures(capsys)
    assert found["thd_db"] == pytest.approx(20 * np.log10(np.sqrt(2) * 1e-4), abs=0.01)
    assert found["thd_fine_db"] == pytest.approx(-80, abs=0.01)
    assert found["thd_change_db"] == pytest.approx(20 * np.log10(np.sqrt(2)), abs=0.01)
    assert found["vout_pp_v"] == pytest.approx(1.0, rel=1e-4)


def test_thd_without_fine_run_fails(tmp_path):
    time = np.arange(0, 2e-3, 0.25e-6)
    write(tmp_path / "thd.dat", {"time": time, "vod": 0.5 * np.sin(2 * np.pi * 1e3 * time)})
    with pytest.raises(waveform.WaveformError):
        post.thd(tmp_path)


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


def test_integ_a_characteristic_frequency(tmp_path, capsys):
    frequency = np.logspace(2, np.log10(3e4), 51)
    response = -0.7 / (1 + 1j * frequency / 13.4e3)
    write(tmp_path / "integ_a.dat", {"frequency": frequency, "h_re": response.real,
                                     "h_im": response.imag})
    post.integ_a(tmp_path)
    found = figures(capsys)
    assert found["fc_khz"] == pytest.approx(9.38, rel=1e-5)
    assert found["dc_gain"] == pytest.approx(0.7, rel=1e-5)
    assert found["pole_khz"] == pytest.approx(13.4, rel=1e-5)


def test_integ_a_garbled_record_fails(tmp_path):
    (tmp_path / "integ_a.dat").write_text("frequency h_re h_im\n100 0.7 x\n200 0.7 0.1\n")
    with pytest.raises(waveform.WaveformError):
        post.integ_a(tmp_path)
