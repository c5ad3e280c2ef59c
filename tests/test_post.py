# ------------------------------------------------------------------
# test_post.py  Bench figures from synthetic waveforms
# ------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from haylet import fit, post, settle, waveform

CASES = pathlib.Path(__file__).parent / "cases"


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
    time = np.arange(0, 1.3e-3, 0.5e-6)
    vid = 0.2 * np.sin(2 * np.pi * 1e3 * time) + 0.05 * np.sin(2 * np.pi * 40e3 * time)
    vod = 0.1 * np.sin(2 * np.pi * 1e3 * time - 0.3) + 0.005 * np.sin(2 * np.pi * 40e3 * time - 2)

    # Outputs clamped through the wake-up, which the window must leave out
    vod = np.where(time < 0.3e-3, 0.0, vod)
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


# The case is 100 / (1 + j f / 100 Hz), whose gain falls through 1 at
# 9.9995 kHz, sampled at nine frequencies from 100 Hz to 30 kHz.
def test_integ_b_unity_gain_frequency(tmp_path, capsys):
    (tmp_path / "integ_b.dat").write_text((CASES / "integ_b_ac.dat").read_text())
    post.integ_b(tmp_path)
    assert figures(capsys)["fc_khz"] == pytest.approx(9.9995, rel=2e-3)


def test_integ_b_gain_above_one_throughout_fails(tmp_path):
    record = waveform.read_wrdata(CASES / "integ_b_ac.dat", ["h_re", "h_im"])
    write(tmp_path / "integ_b.dat", {"frequency": record["time"], "h_re": 10 * record["h_re"],
                                     "h_im": 10 * record["h_im"]})
    with pytest.raises(fit.FitError):
        post.integ_b(tmp_path)


def test_integ_b_gain_below_one_from_the_start_fails(tmp_path):
    record = waveform.read_wrdata(CASES / "integ_b_ac.dat", ["h_re", "h_im"])
    write(tmp_path / "integ_b.dat", {"frequency": record["time"], "h_re": record["h_re"] / 1e3,
                                     "h_im": record["h_im"] / 1e3})
    with pytest.raises(fit.FitError):
        post.integ_b(tmp_path)


# ------------------------------------------------------------------
# Clamped nodes and the loss of avdd
# ------------------------------------------------------------------
NODES = ["outp", "outn", "va_p", "va_n", "ga_p", "ga_n", "gb_p", "gb_n"]


def node_columns(time, errors, vcm=0.9):
    """Each clamped node at vcm plus its own error record."""
    return {f"node_{name}": vcm + errors.get(name, np.zeros_like(time)) for name in NODES}


@pytest.mark.parametrize("early, late", [(2e-3, -3e-3), (3e-3, -2e-3)])
def test_clamp_hold_picks_worst_node_before_opening(tmp_path, capsys, early, late):
    time = np.linspace(0, 60e-6, 6001)
    clamp_b = np.where(time < 40e-6, 1.8, 0.0)
    errors = {"va_p": np.full_like(time, early),
              "gb_n": np.where(time < 30e-6, -0.3, late),
              "outp": np.where(time > 40e-6, 0.2, 0.0)}
    write(tmp_path / "clamp.dat", {"time": time, "clamp_b": clamp_b,
                                   "dvdd": np.full_like(time, 1.8), "vcm": np.full_like(time, 0.9),
                                   **node_columns(time, errors)})
    post.clamp_hold(tmp_path)
    assert figures(capsys)["clamp_err_mv"] == pytest.approx(3.0, abs=1e-6)


def test_clamp_hold_without_a_node_fails(tmp_path):
    time = np.linspace(0, 60e-6, 601)
    columns = node_columns(time, {})
    del columns["node_ga_p"]
    write(tmp_path / "clamp.dat", {"time": time, "clamp_b": np.where(time < 40e-6, 1.8, 0.0),
                                   "dvdd": np.full_like(time, 1.8), "vcm": np.full_like(time, 0.9),
                                   **columns})
    with pytest.raises(waveform.WaveformError):
        post.clamp_hold(tmp_path)


def loss_record(tmp_path, first, ready_fall, clamped_error):
    """avdd falls from 1.8 V at 240 us over 100 us. The output named
    first leaves its value at 10 mV/us from 250 us, the other at half
    that rate; ready falls at ready_fall and the clamp closes 2 us later."""
    time = np.concatenate([np.linspace(0, 240e-6, 1201)[:-1], np.linspace(240e-6, 360e-6, 12001)])
    avdd = np.where(time < 240e-6, 1.8, np.maximum(0.0, 1.8 - 0.018e6 * (time - 240e-6)))
    fast = np.where(time < 250e-6, 0.0, -0.01e6 * (time - 250e-6))
    slow = fast / 2
    outp = 1.15 + (fast if first == "outp" else slow)
    outn = 0.65 - (fast if first == "outn" else slow)
    ready = np.where(time < ready_fall, 1.8, 0.0)
    clamp_b = np.where(time < ready_fall + 2e-6, 0.0, 1.8)
    bias_ok = np.where(time < ready_fall - 0.1e-6, avdd, 0.0)
    errors = {name: np.full_like(time, 0.05) for name in NODES}
    errors["ga_n"] = np.where(time < ready_fall + 3e-6, 0.05, clamped_error)
    write(tmp_path / "avdd_loss.dat", {"time": time, "avdd": avdd, "dvdd": np.full_like(time, 1.8),
                                       "outp": outp, "outn": outn, "vod": outp - outn,
                                       "voc": (outp + outn) / 2, "ready": ready,
                                       "clamp_b": clamp_b, "bias_ok": bias_ok,
                                       "mode_5k": np.zeros_like(time),
                                       "vcm": np.full_like(time, 0.9),
                                       **node_columns(time, errors)})


@pytest.mark.parametrize("first", ["outp", "outn"])
def test_avdd_loss_margin_from_first_output_to_move(tmp_path, capsys, first):
    loss_record(tmp_path, first, ready_fall=250.5e-6, clamped_error=-2e-3)
    post.avdd_loss(tmp_path)
    found = figures(capsys)
    assert found["t_left_us"] == pytest.approx(11.0, abs=0.02)
    assert found["t_unready_us"] == pytest.approx(10.5, abs=0.02)
    assert found["ready_margin_us"] == pytest.approx(0.5, abs=0.02)
    assert found["t_clamp_us"] == pytest.approx(12.5, abs=0.02)
    assert found["ok_fall_v"] == pytest.approx(1.8 - 0.018 * 10.4, abs=0.01)
    assert found["clamp_err_mv"] == pytest.approx(50.0, abs=1e-6)
    assert "brown_wake_us" not in found


def test_avdd_loss_late_ready_is_negative(tmp_path, capsys):
    loss_record(tmp_path, "outp", ready_fall=253e-6, clamped_error=-2e-3)
    post.avdd_loss(tmp_path)
    assert figures(capsys)["ready_margin_us"] == pytest.approx(-2.0, abs=0.02)


def test_avdd_loss_without_ready_falling_fails(tmp_path):
    loss_record(tmp_path, "outp", ready_fall=1.0, clamped_error=-2e-3)
    with pytest.raises(settle.SettleError):
        post.avdd_loss(tmp_path)


def brown_record(tmp_path, vdd, ready_back, settle_tau, mode_back=None, ok_dip=0.0,
                 rise=100e-6, opened=500e-6, early_returns=0):
    """avdd falls from vdd at 240 us to 1.0 V over 100 us, stays 50 us
    and returns over rise. ready falls at 250 us and rises again at
    ready_back. bias_ok rises 30 us before the clamp opens at opened.
    The outputs leave at 255 us and return from 20 us after the clamp
    opens with settle_tau. With mode_back, mode_5k is high up to 254 us
    and again from mode_back, and bias_ok dips by ok_dip 5 us after it.
    early_returns adds that many 5 us returns of mode_5k, 9 us apart,
    ahead of mode_back."""
    length = 1000e-6 + rise
    time = np.linspace(0, length, int(round(length / 50e-9)) + 1)
    down = np.clip((time - 240e-6) / 100e-6, 0, 1)
    up = np.clip((time - 390e-6) / rise, 0, 1)
    avdd = vdd - (vdd - 1.0) * down + (vdd - 1.0) * up
    returned = opened + 20e-6
    excursion = np.where(time < 255e-6, 0.0, 0.3)
    excursion = np.where(time < returned, excursion,
                         0.3 * np.exp(-np.clip(time - returned, 0, None) / settle_tau))
    outp = 1.15 - excursion
    outn = 0.65 + excursion
    ready = np.where((time < 250e-6) | (time >= ready_back), 1.8, 0.0)
    clamp_b = np.where((time >= 252e-6) & (time < opened), 1.8, 0.0)
    bias_ok = np.where((time < 249e-6) | (time >= opened - 30e-6), avdd, 0.0)
    mode_5k = np.zeros_like(time)
    if mode_back is not None:
        mode_5k = np.where((time < 254e-6) | (time >= mode_back), 1.8, 0.0)
        for index in range(1, early_returns + 1):
            start = mode_back - 9e-6 * index
            mode_5k = np.where((time >= start) & (time < start + 5e-6), 1.8, mode_5k)
        bias_ok = np.where((time >= mode_back + 5e-6) & (time < mode_back + 6e-6),
                           bias_ok - ok_dip, bias_ok)
    errors = {name: np.full_like(time, 1e-3) for name in NODES}
    write(tmp_path / "avdd_loss.dat", {"time": time, "avdd": avdd, "dvdd": np.full_like(time, 1.8),
                                       "outp": outp, "outn": outn, "vod": outp - outn,
                                       "voc": (outp + outn) / 2, "ready": ready,
                                       "clamp_b": clamp_b, "bias_ok": bias_ok, "mode_5k": mode_5k,
                                       "vcm": np.full_like(time, 0.9),
                                       **node_columns(time, errors)})


def test_brown_out_return_from_the_supply_range(tmp_path, capsys):
    # From 1.98 V avdd passes 1.62 V at 390 + 100*0.62/0.98 us
    brown_record(tmp_path, vdd=1.98, ready_back=700e-6, settle_tau=20e-6)
    post.avdd_loss(tmp_path)
    found = figures(capsys)
    back = 390.0 + 100.0 * 0.62 / 0.98
    settled = 520.0 + 20.0 * np.log(0.6 / 10e-3)
    assert found["brown_ready_us"] == pytest.approx(700.0 - back, abs=0.1)
    assert found["brown_wake_us"] == pytest.approx(700.0 - back, abs=0.1)
    assert found["brown_lag_us"] == pytest.approx(700.0 - settled, abs=0.1)
    assert "ok_low_v" not in found


def test_brown_out_ready_before_the_outputs(tmp_path, capsys):
    # At 1.62 V the return is the end of the ramp, and the outputs
    # settle after ready
    brown_record(tmp_path, vdd=1.62, ready_back=560e-6, settle_tau=40e-6)
    post.avdd_loss(tmp_path)
    found = figures(capsys)
    settled = 520.0 + 40.0 * np.log(0.6 / 10e-3)
    assert found["brown_ready_us"] == pytest.approx(70.0, abs=0.1)
    assert found["brown_wake_us"] == pytest.approx(settled - 490.0, abs=0.1)
    assert found["brown_lag_us"] == pytest.approx(560.0 - settled, abs=0.1)
    assert found["brown_lag_us"] < 0


def test_brown_out_ready_before_avdd_is_back(tmp_path, capsys):
    # avdd returns over 1 ms and reaches 1.62 V at 1390 us. The filter
    # is ready with settled outputs 40 us before that.
    brown_record(tmp_path, vdd=1.62, ready_back=1350e-6, settle_tau=20e-6, rise=1000e-6,
                 opened=1190e-6)
    post.avdd_loss(tmp_path)
    found = figures(capsys)
    settled = 1210.0 + 20.0 * np.log(0.6 / 10e-3)
    assert found["brown_ready_us"] == pytest.approx(-40.0, abs=0.1)
    assert found["brown_wake_us"] == pytest.approx(0.0, abs=1e-6)
    assert found["brown_lag_us"] == pytest.approx(1350.0 - settled, abs=0.1)


@pytest.mark.parametrize("dip", [0.2, 0.9])
def test_brown_out_lowest_bias_ok_after_the_mode_returns(tmp_path, capsys, dip):
    brown_record(tmp_path, vdd=1.8, ready_back=900e-6, settle_tau=20e-6,
                 mode_back=600e-6, ok_dip=dip)
    post.avdd_loss(tmp_path)
    found = figures(capsys)
    assert found["t_mode_back_us"] == pytest.approx(360.0, abs=0.05)
    assert found["mode_returns"] == 1
    assert found["ok_low_v"] == pytest.approx(1.8 - dip, abs=1e-6)


def test_brown_out_counts_every_return_of_the_mode(tmp_path, capsys):
    brown_record(tmp_path, vdd=1.8, ready_back=900e-6, settle_tau=20e-6,
                 mode_back=600e-6, early_returns=14)
    post.avdd_loss(tmp_path)
    found = figures(capsys)
    assert found["t_mode_back_us"] == pytest.approx(360.0, abs=0.05)
    assert found["mode_returns"] == 15


def test_brown_out_without_the_mode_returning_fails(tmp_path):
    brown_record(tmp_path, vdd=1.8, ready_back=900e-6, settle_tau=20e-6, mode_back=2.0)
    with pytest.raises(settle.SettleError):
        post.avdd_loss(tmp_path)


def test_brown_out_without_ready_returning_fails(tmp_path):
    brown_record(tmp_path, vdd=1.8, ready_back=2.0, settle_tau=20e-6)
    with pytest.raises(settle.SettleError):
        post.avdd_loss(tmp_path)


# ------------------------------------------------------------------
# Mode change
# ------------------------------------------------------------------
def mode_change_record(tmp_path, unready_at, ready_at, leave_at, settle_tau, ready_at_step=True,
                       to_5k=True, ok_dip=0.0):
    time = np.linspace(0, 960e-6, 96001)
    step = 260e-6
    selected = np.where(time < step, 0.0, 1.8)
    mode_5k = np.where(time < step + 3e-6, 0.0, 1.8)
    if not to_5k:
        selected, mode_5k = 1.8 - selected, 1.8 - mode_5k
    bias_ok = np.where((time >= step + 10e-6) & (time < step + 11e-6), 1.8 - ok_dip, 1.8)
    ready = np.where((time < unready_at) | (time >= ready_at), 1.8, 0.0)
    if not ready_at_step:
        ready = np.where(time < ready_at, 0.0, 1.8)
    excursion = np.where(time < leave_at, 0.0,
                         0.5 * np.exp(-np.clip(time - leave_at, 0, None) / settle_tau))
    vod = -0.5 + excursion
    outp = 0.9 + vod / 2
    outn = 0.9 - vod / 2
    write(tmp_path / "mode_change.dat", {"time": time, "outp": outp, "outn": outn, "vod": vod,
                                         "voc": np.full_like(time, 0.9), "ready": ready,
                                         "sel_5k": selected, "bias_ok": bias_ok, "mode_5k": mode_5k,
                                         "dvdd": np.full_like(time, 1.8)})


def test_mode_change_ready_falls_first(tmp_path, capsys):
    mode_change_record(tmp_path, unready_at=260.5e-6, ready_at=620e-6, leave_at=260.6e-6,
                       settle_tau=40e-6)
    post.mode_change(tmp_path)
    found = figures(capsys)
    # The output leaves 10 mV once the excursion, which starts at 0.5 V,
    # has taken 20 mV off each side: almost at once.
    assert found["ready_margin_us"] == pytest.approx(0.1, abs=0.02)
    settled = 260.6e-6 + 40e-6 * np.log(0.5 / 10e-3)
    assert found["t_change_us"] == pytest.approx(360, abs=0.02)
    assert found["ready_after_settle_us"] == pytest.approx((620e-6 - settled) * 1e6, abs=0.05)


def test_mode_change_ready_too_early(tmp_path, capsys):
    mode_change_record(tmp_path, unready_at=260.5e-6, ready_at=300e-6, leave_at=260.6e-6,
                       settle_tau=40e-6)
    post.mode_change(tmp_path)
    found = figures(capsys)
    assert found["ready_after_settle_us"] < 0
    assert found["t_change_us"] > 40


def test_mode_change_needs_ready_at_the_step(tmp_path):
    mode_change_record(tmp_path, unready_at=0, ready_at=400e-6, leave_at=400e-6,
                       settle_tau=40e-6, ready_at_step=False)
    with pytest.raises(settle.SettleError):
        post.mode_change(tmp_path)


@pytest.mark.parametrize("dip", [0.3, 1.1])
def test_mode_change_lowest_bias_ok_into_the_5k_mode(tmp_path, capsys, dip):
    mode_change_record(tmp_path, unready_at=260.5e-6, ready_at=620e-6, leave_at=260.6e-6,
                       settle_tau=40e-6, ok_dip=dip)
    post.mode_change(tmp_path)
    found = figures(capsys)
    assert found["t_mode_back_us"] == pytest.approx(3.0, abs=0.02)
    assert found["mode_returns"] == 1
    assert found["ok_low_v"] == pytest.approx(1.8 - dip, abs=1e-6)


def test_mode_change_into_the_10k_mode_has_no_bias_ok_figure(tmp_path, capsys):
    mode_change_record(tmp_path, unready_at=260.5e-6, ready_at=620e-6, leave_at=260.6e-6,
                       settle_tau=40e-6, to_5k=False, ok_dip=0.5)
    post.mode_change(tmp_path)
    assert "ok_low_v" not in figures(capsys)
