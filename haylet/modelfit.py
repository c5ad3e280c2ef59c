# ------------------------------------------------------------------
# modelfit.py  Verilog-A model parameters from block simulations
# ------------------------------------------------------------------
import math
import warnings

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class FitError(ValueError):
    """A record that can't give the asked parameter."""


def _record(x, y, minimum=8, complex_ok=False):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=complex if complex_ok else float)
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError("record is mismatched")
    if x.size < minimum:
        raise FitError(f"record holds {x.size} points, at least {minimum} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("record holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise FitError("sweep is not strictly increasing")
    return x, y


# ------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------
def centre_slope(x, y, centre, half_width):
    """Slope at centre from a cubic through the points within half_width."""
    near = np.abs(x - centre) <= half_width
    if np.count_nonzero(near) < 6:
        raise FitError("too few points near the centre for its slope")
    coefficients = np.polynomial.polynomial.polyfit(x[near] - centre, y[near], 3)
    return float(coefficients[1])


def fit_tanh(vid, current, half_width=0.02):
    """Fit the pair's differential current to Itail tanh((vid - vos) / (2 n Ut)) + i0.

    The slope at vos is held to the small-signal value from a cubic
    within half_width of the centre, since it sets the OTA's bandwidth,
    and the amplitude is fitted to the saturation. Returns (itail, nut,
    vos, residual), residual relative to itail. The sign of the current
    is free, so itail is its magnitude.
    """
    vid, current = _record(vid, current, minimum=16)
    span = float(np.max(current) - np.min(current))
    if span <= 0:
        raise FitError("current does not move with the input")

    slope = np.gradient(current, vid)
    centre = int(np.argmax(np.abs(slope)))
    vos = float(vid[centre])
    slope0 = centre_slope(vid, current, vos, half_width)
    if slope0 == 0:
        raise FitError("current has no slope at the centre")

    def shape(v, a, vos, offset):
        return a * np.tanh((v - vos) * slope0 / a) + offset

    guess = [math.copysign(span / 2.0, slope0), vos, float(np.mean(current))]
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optimize.OptimizeWarning)
            (a, vos, offset), _ = optimize.curve_fit(shape, vid, current, p0=guess, maxfev=20000)
    except RuntimeError as error:
        raise FitError(f"tanh fit did not converge: {error}") from None
    nut = a / (2.0 * slope0)
    if nut <= 0 or not math.isfinite(nut):
        raise FitError("tanh fit gave no slope factor")
    residual = float(np.sqrt(np.mean((shape(vid, a, vos, offset) - current) ** 2)) / abs(a))
    if nut * 2.0 > 0.5 * (vid[-1] - vid[0]):
        raise FitError("sweep does not reach the saturation of the pair")
    return abs(a), nut, vos, residual


# ------------------------------------------------------------------
# Second stage
# ------------------------------------------------------------------
def fit_polynomial(x, y, order):
    """Polynomial of y in x through least squares.

    Returns (coefficients, residual): coefficients[k] multiplies x**k
    for k = 0 to order, residual is the rms error over the span of y.
    """
    x, y = _record(x, y, minimum=2 * order + 2)
    scale = float(np.max(np.abs(x)))
    if scale <= 0:
        raise FitError("sweep has no span")
    fitted = np.polynomial.polynomial.polyfit(x / scale, y, order)
    coefficients = fitted / scale ** np.arange(order + 1)
    model = np.polynomial.polynomial.polyval(x, coefficients)
    span = float(np.max(y) - np.min(y))
    if span <= 0:
        raise FitError("output does not move with the sweep")
    residual = float(np.sqrt(np.mean((model - y) ** 2)) / span)
    return coefficients, residual


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------
def fit_noise(frequency, density):
    """Fit a noise density in V/rtHz to white plus flicker, S = w + k / f.

    Returns (white in V2/Hz, flicker coefficient k in V2, corner k / w
    in Hz). Each point is weighted by its own power, so every decade
    counts alike.
    """
    frequency, density = _record(frequency, density)
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise FitError("frequencies and densities must be positive")
    power = density ** 2
    basis = np.column_stack([1.0 / power, 1.0 / (frequency * power)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
    if white <= 0:
        raise FitError("noise has no white floor in the record")
    flicker = max(flicker, 0.0)
    return float(white), float(flicker), float(flicker / white)


# ------------------------------------------------------------------
# Open-loop response
# ------------------------------------------------------------------
def open_loop(frequency, gm_half, go1, c1, cc, rz, gate_1, out_1, c2, cgd=0.0):
    """Differential gain of the two-stage Miller OTA of the model.

    Each half: the pair drives gm_half vid out of the first-stage node,
    whose conductance is go1 and capacitance c1. Cc in series with rz
    joins it to the output, in parallel with the second stage's own
    gate-drain capacitance cgd. gate_1 and out_1 are the second stage's
    small-signal slopes (both negative) and c2 the output capacitance.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    miller = s * cc / (1.0 + s * cc * rz) + s * cgd
    a11 = go1 + s * c1 + miller
    a12 = -miller
    a21 = -miller - gate_1
    a22 = s * c2 + miller - out_1
    out = gm_half * a21 / (a11 * a22 - a12 * a21)
    return 2.0 * out


def dc_gain(response):
    return float(abs(np.asarray(response)[0]))


def unity_frequency(frequency, response):
    """First frequency where |A| falls through 1, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("gain never crosses unity inside the record")
    k = below[0]
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    return float(np.exp(x0 + (0.0 - y0) * (x1 - x0) / (y1 - y0)))


def fit_open_loop(frequency, response, gm_half, cc, rz, gate_1, out_1, load):
    """Fit go1 and the OTA's own capacitances to an open-loop ac.

    go1 sets the DC gain, so it comes from the first point. c1, the
    output capacitance and the gate-drain capacitance are fitted on the
    log of the complex gain up to twice the unity frequency. load is
    the bench's own output capacitance, added to c2. Returns (go1, c1,
    c2, cgd, residual), residual as rms of the log error.
    """
    frequency, response = _record(frequency, response, minimum=16, complex_ok=True)
    if np.any(response == 0):
        raise FitError("response has zero points")
    if not (gm_half > 0 and cc > 0 and rz > 0 and gate_1 < 0 and out_1 < 0):
        raise FitError("stage parameters have the wrong sign")

    go1 = 2.0 * gm_half * gate_1 / (out_1 * dc_gain(response))
    upto = 2.0 * unity_frequency(frequency, response)
    keep = frequency <= upto
    target = np.log(response[keep])

    def error(picofarads):
        c1, c2, cgd = np.asarray(picofarads) * 1e-12
        model = open_loop(frequency[keep], gm_half, go1, c1, cc, rz, gate_1, out_1, c2 + load,
                          cgd)
        difference = np.log(model) - target
        difference.imag = np.angle(np.exp(1j * difference.imag))
        return np.concatenate([difference.real, difference.imag])

    start = np.array([cc, cc / 10.0, cc / 100.0]) * 1e12
    result = optimize.least_squares(error, start, bounds=([0.0] * 3, [1000.0] * 3))
    if not result.success:
        raise FitError(f"open-loop fit did not converge: {result.message}")
    residual = float(np.sqrt(np.mean(result.fun ** 2)))
    c1, c2, cgd = result.x * 1e-12
    return go1, float(c1), float(c2), float(cgd), residual


# ------------------------------------------------------------------
# Common-mode loop
# ------------------------------------------------------------------
def bandwidth(frequency, response):
    """First frequency where |H| falls 3 dB under its first point, in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 2 or magnitude[0] <= 0 or not np.all(np.isfinite(magnitude)):
        raise FitError("response can't give a bandwidth")
    relative = magnitude / magnitude[0]
    below = np.nonzero(relative < 10.0 ** (-3.0 / 20.0))[0]
    if below.size == 0:
        raise FitError("response never falls 3 dB inside the record")
    k = below[0]
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(relative[k - 1]), np.log(relative[k])
    return float(np.exp(x0 + (math.log(10.0 ** (-3.0 / 20.0)) - y0) * (x1 - x0) / (y1 - y0)))


def common_mode(frequency, gm_cm, go1, c1, cc, rz, gate_1, out_1, c2, cgd=0.0):
    """Output common mode per volt of vcm, with the model's common-mode loop closed.

    Each half as in open_loop, driven by gm_cm times the output common
    mode less vcm out of its first-stage node. The second stage's
    output conductance is taken against vcm, as the model takes it, so
    vcm also reaches the output directly through it.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    miller = s * cc / (1.0 + s * cc * rz) + s * cgd
    a11 = go1 + s * c1 + miller
    a12 = -miller - gm_cm
    a21 = -miller - gate_1
    a22 = s * c2 + miller - out_1
    return (a11 * -out_1 - a21 * -gm_cm) / (a11 * a22 - a12 * a21)


def fit_common_mode(frequency, response, go1, c1, cc, rz, gate_1, out_1, c2, cgd=0.0):
    """gm_cm whose closed common-mode loop has the bandwidth of response.

    response is the transistor OTA's output common mode per volt of
    vcm. Both bandwidths are read on the same frequency points. Returns
    (gm_cm, bandwidth in Hz).
    """
    frequency, response = _record(frequency, response, minimum=16, complex_ok=True)
    target = bandwidth(frequency, response)

    def error(log_gm):
        model = common_mode(frequency, math.exp(log_gm), go1, c1, cc, rz, gate_1, out_1, c2,
                            cgd)
        return math.log(bandwidth(frequency, model) / target)

    # Above the first-stage pole the loop is an integrator, gm_cm / (s Cc)
    guess = math.log(2.0 * math.pi * target * cc)
    low, high = guess - math.log(10.0), guess + math.log(10.0)
    try:
        if error(low) > 0 or error(high) < 0:
            raise FitError("common-mode bandwidth is out of the model's reach")
        log_gm = optimize.brentq(error, low, high, xtol=1e-9)
    except FitError as failure:
        raise FitError(f"common-mode fit failed: {failure}") from None
    return math.exp(log_gm), target


def response_gap_db(frequency, model, reference, upto):
    """rms of 20 log10 |model / reference| up to a frequency, each normed to its first point."""
    frequency = np.asarray(frequency, dtype=float)
    model = np.asarray(model)
    reference = np.asarray(reference)
    if model.shape != reference.shape or frequency.shape != model.shape:
        raise FitError("responses are on different points")
    keep = frequency <= upto
    if np.count_nonzero(keep) < 2:
        raise FitError("too few points for a response gap")
    gap = 20.0 * np.log10(np.abs(model[keep] / model[0]) / np.abs(reference[keep] / reference[0]))
    return float(np.sqrt(np.mean(gap ** 2)))


# ------------------------------------------------------------------
# Supply coupling
# ------------------------------------------------------------------
def fit_supply(transfer, target, frequency):
    """Admittance of each half's avdd coupling from one ac point.

    transfer[i][j] is output i for a unit admittance on half j alone in
    the model, target the transistors' outputs, both complex per volt
    of avdd. Returns ((g_p, c_p), (g_n, c_n)).
    """
    transfer = np.asarray(transfer, dtype=complex)
    target = np.asarray(target, dtype=complex)
    if transfer.shape != (2, 2) or target.shape != (2,):
        raise FitError("supply coupling needs a 2 by 2 transfer and two outputs")
    if not (np.all(np.isfinite(transfer)) and np.all(np.isfinite(target))) or frequency <= 0:
        raise FitError("supply coupling record is not finite")
    if abs(np.linalg.det(transfer)) < 1e-30 * np.max(np.abs(transfer)) ** 2:
        raise FitError("supply transfer is singular")
    admittance = np.linalg.solve(transfer, target)
    omega = 2.0 * math.pi * frequency
    return tuple((float(y.real), float(y.imag / omega)) for y in admittance)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def error_pct(model, reference):
    if not (math.isfinite(model) and math.isfinite(reference)) or reference == 0:
        raise FitError("figures must be finite and the reference non-zero")
    return 100.0 * abs(model - reference) / abs(reference)
