# ------------------------------------------------------------------
# post.py  Figures from the bench waveforms
# ------------------------------------------------------------------
"""Run as `python3 -m haylet.post BENCH` after the deck, in the project root.

It reads the files that the deck wrote into $SIGNOFF_DIR and prints
figures as `name = number`.
"""

import math
import os
import pathlib
import sys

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
    gain = spectrum.tone_amplitude(time, vod, TONE_HZ, periods=2) / \
        spectrum.tone_amplitude(time, vid, TONE_HZ, periods=2)
    alias = spectrum.tone_amplitude(time, vod, ALIAS_HZ, periods=80) / \
        spectrum.tone_amplitude(time, vid, ALIAS_HZ, periods=80)
    emit("gain_db", 20.0 * math.log10(gain))
    emit("gain_40k_db", 20.0 * math.log10(alias))


def wakeup(folder):
    record = waveform.read_wrdata(folder / "wakeup.dat", ["vod", "voc", "pd", "ready", "dvdd"])
    time = record["time"]
    half = float(record["dvdd"][-1]) / 2.0
    # A pd pulse during the counts restarts the sequence, so the wake-up
    # runs from the last release of pd.
    released = settle.last_crossing(time, record["pd"], half, rising=False)
    ready = settle.crossing(time, record["ready"], half, rising=True, after=released)
    differential = settle.settled_at(time, record["vod"], WINDOW_V)
    common = settle.settled_at(time, record["voc"], WINDOW_V)
    valid = max(differential, common)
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


BENCHES = {"thd": thd, "function": function, "wakeup": wakeup, "integ_a": integ_a}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m haylet.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    BENCHES[argv[1]](pathlib.Path(folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
