# ------------------------------------------------------------------
# post.py  Figures from the bench waveforms
# ------------------------------------------------------------------
"""Run as `python3 -m haylet.post NAME [NAME ...]` after the deck, in the project root.

It reads the files that the deck wrote into $SIGNOFF_DIR and prints
figures as `name = number`.
"""

import math
import os
import pathlib
import sys

import numpy as np

from haylet import fit, settle, spectrum, waveform

TONE_HZ = 1e3
ALIAS_HZ = 40e3
WINDOW_V = 10e-3


def emit(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def thd(folder):
    record = waveform.read_wrdata(folder / "thd.dat", ["vod"])
    fine = waveform.read_wrdata(folder / "thd_fine.dat", ["vod"])
    figure = spectrum.thd_db(record["time"], record["vod"], TONE_HZ, periods=2)
    check = spectrum.thd_db(fine["time"], fine["vod"], TONE_HZ, periods=2)
    amplitude = spectrum.tone_amplitude(record["time"], record["vod"], TONE_HZ, periods=2)
    emit("thd_db", figure)
    emit("thd_fine_db", check)
    emit("thd_change_db", abs(figure - check))
    emit("vout_pp_v", 2.0 * amplitude)


def function(folder):
    record = waveform.read_wrdata(folder / "function.dat", ["vod", "vid"])
    time, vod, vid = record["time"], record["vod"], record["vid"]

    # Both tones from the last period of 1 kHz
    periods = round(ALIAS_HZ / TONE_HZ)
    gain = spectrum.tone_amplitude(time, vod, TONE_HZ, periods=1) / \
        spectrum.tone_amplitude(time, vid, TONE_HZ, periods=1)
    alias = spectrum.tone_amplitude(time, vod, ALIAS_HZ, periods=periods) / \
        spectrum.tone_amplitude(time, vid, ALIAS_HZ, periods=periods)
    emit("gain_db", 20.0 * math.log10(gain))
    emit("gain_40k_db", 20.0 * math.log10(alias))


def settled(record):
    """Time after which both vod and voc stay within WINDOW_V of their final values."""
    return max(settle.settled_at(record["time"], record["vod"], WINDOW_V),
               settle.settled_at(record["time"], record["voc"], WINDOW_V))


def wakeup(folder):
    record = waveform.read_wrdata(folder / "wakeup.dat", ["vod", "voc", "pd", "ready", "dvdd"])
    time = record["time"]
    half = float(record["dvdd"][-1]) / 2.0
    # A pd pulse during the counts restarts the sequence, so the wake-up
    # runs from the last release of pd.
    released = settle.last_crossing(time, record["pd"], half, rising=False)
    ready = settle.crossing(time, record["ready"], half, rising=True, after=released)
    valid = settled(record)
    emit("t_wake_us", (max(ready, valid) - released) * 1e6)
    emit("t_ready_us", (ready - released) * 1e6)
    emit("t_valid_us", (valid - released) * 1e6)
    emit("ready_after_settle_us", (ready - valid) * 1e6)


def integ_a(folder):
    record = waveform.read_wrdata(folder / "integ_a.dat", ["h_re", "h_im"])
    response = record["h_re"] + 1j * record["h_im"]
    gain, pole, fc, residual = fit.single_pole(record["time"], response)
    emit("fc_khz", fc / 1e3)
    emit("dc_gain", abs(gain))
    emit("pole_khz", pole / 1e3)
    emit("fit_residual_pct", residual * 100.0)


def unity_gain_frequency(frequency, response):
    """First fall of |H| through 1, interpolated in log f and dB."""
    gain_db = 20.0 * np.log10(np.abs(response))
    below = np.nonzero(gain_db < 0.0)[0]
    if below.size == 0 or below[0] == 0:
        raise fit.FitError("the gain does not fall through 0 dB in the record")
    last = below[0]
    low, high = np.log10(frequency[last - 1]), np.log10(frequency[last])
    share = gain_db[last - 1] / (gain_db[last - 1] - gain_db[last])
    return 10.0 ** (low + share * (high - low))


def integ_b(folder):
    record = waveform.read_wrdata(folder / "integ_b.dat", ["h_re", "h_im"])
    response = record["h_re"] + 1j * record["h_im"]
    emit("fc_khz", unity_gain_frequency(record["time"], response) / 1e3)


CLAMPED = ["outp", "outn", "va_p", "va_n", "ga_p", "ga_n", "gb_p", "gb_n"]
CLAMP_HOLD_S = (5e-6, 0.2e-6)
CLAMP_SETTLE_S = 5e-6


def clamped_error(record, start, stop, pick):
    """Worst clamped node against vcm: the largest of each node's pick."""
    errors = [pick(record["time"], record[f"node_{name}"] - record["vcm"], start, stop)
              for name in CLAMPED]
    return max(errors)


def clamp_hold(folder):
    record = waveform.read_wrdata(folder / "clamp.dat", ["clamp_b", "dvdd", "vcm"]
                                  + [f"node_{name}" for name in CLAMPED])
    half = float(record["dvdd"][0]) / 2.0
    opened = settle.crossing(record["time"], record["clamp_b"], half, rising=False)
    start, stop = opened - CLAMP_HOLD_S[0], opened - CLAMP_HOLD_S[1]
    emit("clamp_err_mv", clamped_error(record, start, stop, settle.farthest) * 1e3)


RETURN_V = 1.62


def brown_out(record, loss, unready, half):
    """Figures of the return after a brown-out, once avdd is back up.

    The wake-up runs from avdd's return to the bottom of its range, or
    to its corner value where that is lower. On a slow return bias_ok
    rises well below that level, and the filter can be ready with its
    outputs settled before avdd is back. The wake-up is then zero, and
    the lag is still taken from the outputs' settling.
    """
    time, avdd = record["time"], record["avdd"]
    lowest = time[int(np.argmin(avdd))]
    back = settle.crossing(time, avdd, min(RETURN_V, float(avdd[-1])) - 1e-6,
                           rising=True, after=lowest)
    ready = settle.crossing(time, record["ready"], half, rising=True, after=unready)
    valid = settled(record)

    emit("brown_wake_us", (max(ready, valid, back) - back) * 1e6)
    emit("brown_ready_us", (ready - back) * 1e6)
    emit("brown_lag_us", (ready - valid) * 1e6)

    if np.interp(loss, time, record["mode_5k"]) > half:
        ok_low(record, half, after=loss)


def ok_low(record, half, after):
    """bias_ok's lowest level once mode_5k has last risen after a time.

    mode_returns counts the rises of mode_5k after that time. More than
    one means that the return to half current pulled bias_ok down and
    the sequencer took the mode back, so ok_low_v alone would hide a
    cycle that ended.
    """
    time = record["time"]
    returned = settle.last_crossing(time, record["mode_5k"], half, rising=True)
    if returned < after:
        raise settle.SettleError("mode_5k does not return to the 5 kHz mode")
    above = record["mode_5k"] > half
    rises = np.nonzero(~above[:-1] & above[1:])[0] + 1
    emit("t_mode_back_us", (returned - after) * 1e6)
    emit("mode_returns", float(np.count_nonzero(time[rises] > after)))
    emit("ok_low_v", float(np.min(record["bias_ok"][time >= returned])))


def avdd_loss(folder):
    record = waveform.read_wrdata(folder / "avdd_loss.dat",
                                  ["avdd", "dvdd", "outp", "outn", "vod", "voc", "ready", "clamp_b",
                                   "bias_ok", "mode_5k", "vcm"]
                                  + [f"node_{name}" for name in CLAMPED])
    time, avdd = record["time"], record["avdd"]
    half = float(record["dvdd"][0]) / 2.0

    # avdd is flat at its start value up to the loss, which is a
    # breakpoint of its source and so a sample.
    flat = np.nonzero(np.abs(avdd - avdd[0]) > 1e-9)[0]
    if flat.size == 0 or flat[0] == 0:
        raise settle.SettleError("avdd never falls")
    loss = time[flat[0] - 1]

    left = min(settle.departure(time, record["outp"], loss, WINDOW_V),
               settle.departure(time, record["outn"], loss, WINDOW_V))
    unready = settle.crossing(time, record["ready"], half, rising=False, after=loss)
    clamped = settle.crossing(time, record["clamp_b"], half, rising=True, after=loss)
    flag = settle.crossing(time, record["bias_ok"] - avdd / 2.0, 0.0, rising=False, after=loss)

    emit("ready_margin_us", (left - unready) * 1e6)
    emit("t_unready_us", (unready - loss) * 1e6)
    emit("t_left_us", (left - loss) * 1e6)
    emit("t_clamp_us", (clamped - loss) * 1e6)
    emit("ok_fall_v", float(np.interp(flag, time, avdd)))
    emit("clamp_err_mv",
         clamped_error(record, clamped, clamped + CLAMP_SETTLE_S, settle.closest) * 1e3)

    # A brown-out ends with avdd back at its start value
    if abs(avdd[-1] - avdd[0]) < 1e-3:
        brown_out(record, loss, unready, half)


def mode_change(folder):
    record = waveform.read_wrdata(folder / "mode_change.dat",
                                  ["outp", "outn", "vod", "voc", "ready", "sel_5k", "bias_ok",
                                   "mode_5k", "dvdd"])
    time = record["time"]
    half = float(record["dvdd"][0]) / 2.0
    selected = record["sel_5k"]
    step = settle.crossing(time, selected, half, rising=bool(selected[-1] > selected[0]))
    if np.interp(step, time, record["ready"]) < half:
        raise settle.SettleError("ready is low when sel_5k changes")

    # ready must fall before either output leaves 10 mV of its value at
    # the step, and rise again only once both have settled in the new mode
    unready = settle.crossing(time, record["ready"], half, rising=False, after=step)
    left = min(settle.departure(time, record["outp"], step, WINDOW_V),
               settle.departure(time, record["outn"], step, WINDOW_V))
    ready = settle.crossing(time, record["ready"], half, rising=True, after=unready)
    valid = max(settled(record), step)

    emit("ready_margin_us", (left - unready) * 1e6)
    emit("t_unready_us", (unready - step) * 1e6)
    emit("t_change_us", (max(ready, valid) - step) * 1e6)
    emit("t_ready_us", (ready - step) * 1e6)
    emit("ready_after_settle_us", (ready - valid) * 1e6)

    if selected[-1] > half:
        ok_low(record, half, after=step)


BENCHES = {"thd": thd, "function": function, "wakeup": wakeup, "integ_a": integ_a,
           "integ_b": integ_b, "clamp_hold": clamp_hold, "avdd_loss": avdd_loss,
           "mode_change": mode_change}


def main(argv):
    if len(argv) < 2 or any(name not in BENCHES for name in argv[1:]):
        print(f"usage: python3 -m haylet.post {{{','.join(BENCHES)}}} ...", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    for name in argv[1:]:
        BENCHES[name](pathlib.Path(folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
