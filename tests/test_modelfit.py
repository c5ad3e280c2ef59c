# ------------------------------------------------------------------
# test_modelfit.py  Model parameters from known transfers and spectra
# ------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from haylet import modelfit, waveform

CASES = pathlib.Path(__file__).parent / "cases"


# ------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------
def pair_current(vid, itail=4.2e-6, nut=0.040, vos=1e-3, offset=2e-9):
    return -itail * np.tanh((vid - vos) / (2 * nut)) + offset


def test_tanh_gives_tail_current_and_slope_factor():
    vid = np.linspace(-0.3, 0.3, 601)
    itail, nut, vos, residual = modelfit.fit_tanh(vid, pair_current(vid))
    assert itail == pytest.approx(4.2e-6, rel=1e-3)
    assert nut == pytest.approx(0.040, rel=1e-3)
    assert vos == pytest.approx(1e-3, abs=1e-5)
    assert residual < 1e-3


def test_tanh_sign_of_current_is_free():
    vid = np.linspace(-0.3, 0.3, 601)
    itail, nut, _, _ = modelfit.fit_tanh(vid, -pair_current(vid, itail=2.1e-6, nut=0.030))
    assert itail == pytest.approx(2.1e-6, rel=1e-3)
    assert nut == pytest.approx(0.030, rel=1e-3)


def test_tanh_holds_the_centre_slope():
    # A pair that saturates more softly than tanh: the slope at the
    # centre must still be exact, since it sets the bandwidth.
    vid = np.linspace(-0.3, 0.3, 601)
    current = 4e-6 * np.tanh(vid / 0.08) + 2e-7 * vid / 0.3
    itail, nut, _, _ = modelfit.fit_tanh(vid, current)
    assert itail / (2 * nut) == pytest.approx(4e-6 / 0.08 + 2e-7 / 0.3, rel=2e-3)


def test_tanh_needs_the_saturation():
    vid = np.linspace(-0.02, 0.02, 81)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_tanh(vid, pair_current(vid))


def test_short_pair_record_fails():
    record = waveform.read_wrdata(CASES / "model_pair_short.dat", ["pair_v", "pair_i"])
    with pytest.raises(modelfit.FitError):
        modelfit.fit_tanh(record["pair_v"], record["pair_i"])


def test_pair_record_with_nan_fails():
    vid = np.linspace(-0.3, 0.3, 601)
    current = pair_current(vid)
    current[300] = np.nan
    with pytest.raises(modelfit.FitError):
        modelfit.fit_tanh(vid, current)


# ------------------------------------------------------------------
# Second stage
# ------------------------------------------------------------------
def test_polynomial_gives_inverting_gm2_and_its_curvature():
    gate = np.linspace(-0.025, 0.025, 101)
    current = 2e-9 - 2.48e-4 * gate + 1.4e-3 * gate ** 2 - 2.4e-3 * gate ** 3
    coefficients, residual = modelfit.fit_polynomial(gate, current, 5)
    assert coefficients[0] == pytest.approx(2e-9, rel=1e-6)
    assert coefficients[1] == pytest.approx(-2.48e-4, rel=1e-6)
    assert coefficients[2] == pytest.approx(1.4e-3, rel=1e-4)
    assert coefficients[3] == pytest.approx(-2.4e-3, rel=1e-3)
    assert residual < 1e-9


def test_polynomial_with_too_few_points_fails():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_polynomial(np.linspace(-1, 1, 5), np.linspace(1, 2, 5), 5)


def test_flat_polynomial_record_fails():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_polynomial(np.linspace(-1, 1, 50), np.ones(50), 3)


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------
def test_noise_gives_white_floor_and_flicker_corner():
    frequency = np.logspace(1, 5, 41)
    density = np.sqrt(1e-15 + 1e-12 / frequency)
    white, flicker, corner = modelfit.fit_noise(frequency, density)
    assert white == pytest.approx(1e-15, rel=1e-6)
    assert flicker == pytest.approx(1e-12, rel=1e-6)
    assert corner == pytest.approx(1e3, rel=1e-6)


def test_white_noise_has_no_corner():
    frequency = np.logspace(1, 5, 41)
    white, _, corner = modelfit.fit_noise(frequency, np.full(41, 3e-8))
    assert white == pytest.approx(9e-16, rel=1e-6)
    assert corner == pytest.approx(0.0, abs=1e-6)


def test_negative_noise_density_fails():
    frequency = np.logspace(1, 5, 41)
    density = np.full(41, 3e-8)
    density[3] = -1e-9
    with pytest.raises(modelfit.FitError):
        modelfit.fit_noise(frequency, density)


# ------------------------------------------------------------------
# Open loop
# ------------------------------------------------------------------
STAGES = {"gm_half": 2.64e-5, "cc": 3e-12, "rz": 21e3, "gate_1": -2.48e-4, "out_1": -5.1e-6}


def test_open_loop_gain_and_bandwidth():
    frequency = np.logspace(0, 8, 161)
    response = modelfit.open_loop(frequency, STAGES["gm_half"], 4.3e-7, 1.4e-12, STAGES["cc"],
                                  STAGES["rz"], STAGES["gate_1"], STAGES["out_1"], 5e-12)
    a0 = 2 * STAGES["gm_half"] * 2.48e-4 / (4.3e-7 * 5.1e-6)
    assert modelfit.dc_gain(response) == pytest.approx(a0, rel=1e-3)
    # mid-band gain is gm / (2 pi f Cc), with gm the device's, 2 gm_half
    at = np.argmin(np.abs(frequency - 1e5))
    expected = 2 * STAGES["gm_half"] / (2 * np.pi * frequency[at] * STAGES["cc"])
    assert abs(response[at]) == pytest.approx(expected, rel=0.05)


def test_open_loop_fit_recovers_the_capacitances():
    frequency = np.logspace(0, 8, 161)
    response = modelfit.open_loop(frequency, STAGES["gm_half"], 4.3e-7, 1.4e-12, STAGES["cc"],
                                  STAGES["rz"], STAGES["gate_1"], STAGES["out_1"], 5.3e-12, 40e-15)
    go1, c1, c2, cgd, residual = modelfit.fit_open_loop(frequency, response, load=5e-12,
                                                        **STAGES)
    assert go1 == pytest.approx(4.3e-7, rel=1e-4)
    assert c1 == pytest.approx(1.4e-12, rel=0.02)
    assert c2 == pytest.approx(0.3e-12, rel=0.05)
    assert cgd == pytest.approx(40e-15, rel=0.1)
    assert residual < 1e-3


def test_open_loop_fit_refuses_a_positive_gate_slope():
    frequency = np.logspace(0, 8, 161)
    response = modelfit.open_loop(frequency, STAGES["gm_half"], 4.3e-7, 1.4e-12, STAGES["cc"],
                                  STAGES["rz"], STAGES["gate_1"], STAGES["out_1"], 5e-12)
    stages = dict(STAGES, gate_1=2.48e-4)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_open_loop(frequency, response, load=5e-12, **stages)


def test_unity_frequency_needs_a_crossing():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(modelfit.FitError):
        modelfit.unity_frequency(frequency, np.full(31, 10.0))


# ------------------------------------------------------------------
# Common-mode loop
# ------------------------------------------------------------------
# Stage parameters of the tt run in the 5 kHz mode that recorded the
# transistor OTA's common-mode response in ota_cm_tt_5k.dat
STAGES_5K = {"go1": 2.377e-7, "c1": 1.866e-12, "cc": 2.997e-12, "rz": 21.0e3,
             "gate_1": -1.369e-4, "out_1": -3.428e-6, "c2": 5e-12, "cgd": 0.0}


def test_bandwidth_of_one_pole():
    frequency = np.logspace(0, 8, 161)
    response = 0.9 / (1 + 1j * frequency / 2e5)
    # 3 dB down, not a factor of root 2
    expected = 2e5 * np.sqrt(10 ** 0.3 - 1)
    assert modelfit.bandwidth(frequency, response) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_needs_a_fall():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(modelfit.FitError):
        modelfit.bandwidth(frequency, np.full(31, 1.0))


def test_common_mode_follows_vcm_at_low_frequency():
    frequency = np.logspace(0, 9, 181)
    response = modelfit.common_mode(frequency, 1.2e-5, **STAGES_5K)
    assert abs(response[0]) == pytest.approx(1.0, abs=1e-6)
    # above the first-stage pole the loop is gm_cm / (s Cc)
    assert modelfit.bandwidth(frequency, response) == pytest.approx(
        1.2e-5 / (2 * np.pi * STAGES_5K["cc"]), rel=0.2)


def test_common_mode_fit_recovers_gm_cm():
    frequency = np.logspace(0, 9, 91)
    target = modelfit.common_mode(frequency, 3.3e-5, **STAGES_5K)
    gm_cm, bandwidth = modelfit.fit_common_mode(frequency, target, **STAGES_5K)
    assert gm_cm == pytest.approx(3.3e-5, rel=1e-6)
    assert bandwidth == pytest.approx(modelfit.bandwidth(frequency, target))


def test_common_mode_fit_of_a_transistor_record():
    record = waveform.read_wrdata(CASES / "ota_cm_tt_5k.dat", ["cm_re", "cm_im"])
    frequency, response = record["time"], record["cm_re"] + 1j * record["cm_im"]
    gm_cm, bandwidth = modelfit.fit_common_mode(frequency, response, **STAGES_5K)
    model = modelfit.common_mode(frequency, gm_cm, **STAGES_5K)
    assert 500e3 < bandwidth < 900e3
    assert modelfit.bandwidth(frequency, model) == pytest.approx(bandwidth, rel=1e-6)
    assert modelfit.response_gap_db(frequency, model, response, 3 * bandwidth) < 2.0


def test_common_mode_out_of_reach_fails():
    frequency = np.logspace(0, 9, 91)
    slow = 0.98 / (1 + 1j * frequency / 30.0)
    with pytest.raises(modelfit.FitError, match="common-mode"):
        modelfit.fit_common_mode(frequency, slow, **STAGES_5K)


def test_response_gap_of_equal_shapes_is_zero():
    frequency = np.logspace(0, 6, 61)
    shape = 1 / (1 + 1j * frequency / 1e5)
    assert modelfit.response_gap_db(frequency, 2 * shape, shape, 3e5) == pytest.approx(0.0)
    assert modelfit.response_gap_db(frequency, shape, shape ** 2, 3e5) > 1.0


# ------------------------------------------------------------------
# Supply coupling and figures
# ------------------------------------------------------------------
def test_supply_admittances_from_unequal_halves():
    transfer = np.array([[2.0 + 1.0j, 0.5 - 0.2j], [0.4 + 0.1j, 1.8 - 0.6j]])
    omega = 2 * np.pi * 1e4
    y_p, y_n = 1e-4 + 1j * omega * 2e-9, 1.2e-4 + 1j * omega * 1e-9
    target = transfer @ np.array([y_p, y_n])
    (g_p, c_p), (g_n, c_n) = modelfit.fit_supply(transfer, target, 1e4)
    assert (g_p, c_p) == (pytest.approx(1e-4), pytest.approx(2e-9))
    assert (g_n, c_n) == (pytest.approx(1.2e-4), pytest.approx(1e-9))


def test_singular_supply_transfer_fails():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_supply([[1, 1], [1, 1]], [1, 2], 1e4)


@pytest.mark.parametrize("model, reference, expected", [(9.588, 9.4, 2.0), (9.212, 9.4, 2.0),
                                                        (9.4, 9.4, 0.0)])
def test_error_pct_both_ways(model, reference, expected):
    assert modelfit.error_pct(model, reference) == pytest.approx(expected, abs=1e-9)


def test_error_pct_needs_a_reference():
    with pytest.raises(modelfit.FitError):
        modelfit.error_pct(9.4, 0.0)
