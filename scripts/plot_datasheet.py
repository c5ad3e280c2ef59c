#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_datasheet.py  Datasheet plots from signoff simulations
# ------------------------------------------------------------------
"""Run from the project root after `make build`:

    python3 scripts/plot_datasheet.py [--no-sim] [magnitude noise wakeup mode_change thd]

Each plot's benches are run with `signoff sim` first, unless --no-sim
reuses the runs that this script last made. The THD plot reads the
model's sweep in model/thd_sweep.csv and runs nothing.
"""

import argparse
import pathlib
import subprocess
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from haylet import plotdata  # noqa: E402

CONFIG = "signoff/haylet.toml"
STAMPS = pathlib.Path("build/plots")
THD_SWEEP = pathlib.Path("model/thd_sweep.csv")
SIZE_IN = (6.4, 4.0)
DPI = 110
SCRIPT = "scripts/plot_datasheet.py"
NOTE_WIDTH = 110

COLOURS = {
    "tt":      "black",
    "ss_cold": "tab:blue",
    "ss_hot":  "tab:purple",
    "ff_cold": "tab:green",
    "ff_hot":  "tab:red",
}

EXTRACTED = "Extracted integrators A and B, other blocks schematic"


class PlotError(RuntimeError):
    """A simulation or a repository query that failed."""


# ------------------------------------------------------------------
# Commit and runs
# ------------------------------------------------------------------
def commit():
    """Short commit, with +changes for any edit or new file other than the plots."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--",
                                ".", ":(exclude)doc/plot_*.png"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"git: {error}") from None
    return head + ("+changes" if dirty else "")


def simulate(bench, corner, stamp, reuse):
    """Run one bench through signoff and return the commit that the run was made at.

    The commit is kept beside the runs in build/plots, so that a plot
    made with --no-sim still names the run that made its data.
    """
    path = STAMPS / f"{bench}.commit"
    if reuse:
        if not path.is_file():
            raise PlotError(f"{path}: no record of an earlier run of {bench}, so run without --no-sim")
        return path.read_text().strip()

    command = ["signoff", "sim", CONFIG, bench, "-j", "2"]
    if corner:
        command += ["--corner", corner]
    print("==", " ".join(command), flush=True)
    path.unlink(missing_ok=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command)} exited with {result.returncode}")
    STAMPS.mkdir(parents=True, exist_ok=True)
    path.write_text(stamp + "\n")
    return stamp


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------
def hertz_axis(axes):
    from matplotlib.ticker import EngFormatter, NullFormatter

    axes.xaxis.set_major_formatter(EngFormatter(sep=""))
    axes.xaxis.set_minor_formatter(NullFormatter())


def figure(rows=1, heights=None, size=SIZE_IN, columns=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8,
                         "axes.spines.top": False, "axes.spines.right": False})
    fig, axes = plt.subplots(rows, columns, figsize=size, sharex=True, sharey=columns > 1,
                             gridspec_kw={"height_ratios": heights} if heights else None)
    return fig, axes


def save(fig, folder, name, note):
    lines = textwrap.wrap(note, NOTE_WIDTH)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="dimgray", ha="left", va="bottom")
    height = fig.get_size_inches()[1]
    fig.tight_layout(rect=(0, (0.06 + 0.12 * len(lines)) / height, 1, 1))
    path = pathlib.Path(folder) / f"plot_{name}.png"
    fig.savefig(path, dpi=DPI, metadata={"Software": SCRIPT})
    size = path.stat().st_size
    print(f"{path}: {size / 1024:.0f} kB")
    if size > 200 * 1024:
        raise PlotError(f"{path}: {size} bytes, over 200 kB")


# ------------------------------------------------------------------
# Magnitude response
# ------------------------------------------------------------------
MODES = [
    ("", "10 kHz mode", (7e3, 13e3)),
    ("sel_5k_1", "5 kHz mode", (3.5e3, 6.5e3)),
]


def magnitude(stamp, options):
    run = simulate("ac", None, stamp, options.no_sim)
    fig, panels = figure(2, size=(6.4, 6.4))
    for axes, (case, mode, window) in zip(panels, MODES):
        curves = {}
        for corner in plotdata.CORNERS:
            folder = plotdata.run_folder("ac", corner, case=case)
            frequency, gain = plotdata.read_response(folder / "ac.dat")
            printed = plotdata.figure(plotdata.read_figures(folder / "run.log"), "f3db_khz", folder)
            corner_hz = plotdata.f3db(frequency, gain)
            print(f"curve ac {corner} {mode}: f3db {corner_hz / 1e3:.3f} kHz from the curve, "
                  f"{printed:.4f} kHz printed, gain at 100 Hz {gain[0]:.4f} dB")
            curves[corner] = (frequency, gain, corner_hz)

        low, high = window
        axes.axvspan(low, high, color="0.92", zorder=0,
                     label=f"f3db window, {low / 1e3:g} to {high / 1e3:g} kHz")
        axes.axhline(-3.0, color="0.4", linestyle="--", linewidth=0.8, label="-3 dB")
        for corner, (frequency, gain, corner_hz) in curves.items():
            colour = COLOURS[corner]
            axes.semilogx(frequency, gain, color=colour, linewidth=1.2,
                          label=f"{corner}, {corner_hz / 1e3:.2f} kHz")
            axes.plot(corner_hz, -3.0 + float(gain[0]), "o", color=colour, markersize=3.5)
        axes.set_xlim(100, 200e3)
        axes.set_ylim(-60, 5)
        axes.set_ylabel("Differential gain (dB)")
        axes.set_title(f"Magnitude response at the five corners, {mode}")
        axes.grid(True, which="major", color="0.85", linewidth=0.6)
        axes.legend(loc="lower left", frameon=False)
    hertz_axis(panels[-1])
    panels[-1].set_xlabel("Frequency (Hz)")
    save(fig, options.out, "magnitude", f"{EXTRACTED}. signoff sim ac, five corners, both modes, "
                           f"commit {run}. Generated by {SCRIPT}.")


# ------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------
def noise(stamp, options):
    run = simulate("noise", None, stamp, options.no_sim)
    curves = {}
    for corner in plotdata.CORNERS:
        folder = plotdata.run_folder("noise", corner)
        frequency, density = plotdata.read_noise(folder / "noise.dat")
        printed = plotdata.figure(plotdata.read_figures(folder / "run.log"), "vn_uvrms", folder)
        total = plotdata.integrated_rms(frequency, density)
        at_1k = plotdata.density_at(frequency, density, 1e3)
        print(f"curve noise {corner}: {at_1k * 1e9:.1f} nV/rtHz at 1 kHz, "
              f"{total * 1e6:.2f} uVrms integrated, {printed:.3f} uVrms printed")
        curves[corner] = (frequency, density, printed)

    fig, axes = figure()
    from matplotlib.ticker import NullFormatter, ScalarFormatter

    for corner, (frequency, density, printed) in curves.items():
        axes.loglog(frequency, density * 1e9, color=COLOURS[corner], linewidth=1.2,
                    label=f"{corner}, {printed:.1f} µVrms")
    axes.set_xlim(20, 10e3)
    hertz_axis(axes)
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_yticks([200, 300, 500, 700, 1000])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential output noise (nV/√Hz)")
    axes.set_title("Output noise density")
    axes.grid(True, which="major", color="0.85", linewidth=0.6)
    axes.legend(loc="lower left", frameon=False, title="Corner, total 20 Hz to 10 kHz",
                title_fontsize=8)
    save(fig, options.out, "noise", f"{EXTRACTED}. signoff sim noise, five corners, commit {run}. "
                       f"Generated by {SCRIPT}.")


# ------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------
def wakeup(stamp, options):
    run = simulate("wakeup", "tt", stamp, options.no_sim)
    folder = plotdata.run_folder("wakeup", "tt")
    record = plotdata.read_wakeup(folder)
    t_wake = plotdata.figure(plotdata.read_figures(folder / "post.log"), "t_wake_us", folder)
    time = record["time"] * 1e6
    ready_us = record["ready_s"] * 1e6
    valid_us = record["valid_s"] * 1e6
    opened_us = record["opened_s"] * 1e6
    print(f"curve wakeup tt: clamp opens {opened_us:.1f} us, vod within 10 mV {valid_us:.1f} us, "
          f"ready {ready_us:.1f} us after pd falls, t_wake_us {t_wake:.1f} printed, "
          f"final vod {record['final']:.4f} V")

    fig, (top, middle, bottom) = figure(3, heights=[2.2, 1.6, 1.4], size=(6.4, 5.2))
    events = [(opened_us, "clamp opens"), (valid_us, "within 10 mV"), (ready_us, "ready")]
    for axes in (top, middle, bottom):
        for at, _ in events:
            axes.axvline(at, color="0.6", linestyle=":", linewidth=0.8)

    top.plot(time, record["vod"], color="black", linewidth=1.1)
    top.axhline(record["final"], color="0.6", linestyle="--", linewidth=0.7)
    for at, label in events:
        top.annotate(f"{label}\n{at:.1f} µs", (at, top.get_ylim()[0]), xytext=(3, 4),
                     textcoords="offset points", fontsize=7, color="0.3")
    top.set_ylabel("vod (V)")
    top.set_title(f"Wake-up at tt, default counts, ready {t_wake:.1f} µs after pd falls")

    error = (record["vod"] - record["final"]) * 1e3
    middle.axhspan(-10, 10, color="0.92", zorder=0, label="±10 mV window")
    middle.plot(time, error, color="black", linewidth=1.1)
    middle.set_ylim(-40, 40)
    middle.set_ylabel("vod − final (mV)")
    middle.legend(loc="upper right", frameon=False)

    lanes = [("pd", record["pd"]), ("clamp", record["clamp"]), ("ready", record["ready"])]
    for lane, (name, values) in enumerate(reversed(lanes)):
        bottom.plot(time, lane * 1.5 + values / record["dvdd"], color="black", linewidth=1.0)
    bottom.set_yticks([lane * 1.5 + 0.5 for lane in range(len(lanes))],
                      [name for name, _ in reversed(lanes)])
    bottom.set_ylim(-0.3, 1.5 * len(lanes) - 0.2)
    bottom.set_xlabel("Time after pd falls (µs)")
    bottom.set_xlim(time[0], time[-1])
    save(fig, options.out, "wakeup", f"{EXTRACTED}. signoff sim wakeup at tt, counts 16 and 160, "
                        f"commit {run}. Logic traces run from 0 to dvdd. Generated by {SCRIPT}.")


# ------------------------------------------------------------------
# Mode change
# ------------------------------------------------------------------
def mode_change(stamp, options):
    run = simulate("mode_change", "tt", stamp, options.no_sim)
    records = [plotdata.read_mode_change(plotdata.run_folder("mode_change", "tt", case=case))
               for case in ("to_5k_1", "to_5k_0")]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8,
                         "axes.spines.top": False, "axes.spines.right": False})
    fig, grid = plt.subplots(2, 2, figsize=(7.6, 4.8), sharex="col",
                             gridspec_kw={"height_ratios": [2.2, 1.4]})
    for column, record in enumerate(records):
        top, bottom = grid[0][column], grid[1][column]
        time = record["time"] * 1e6
        events = [(record["unready_s"] * 1e6, "ready falls"),
                  (record["left_s"] * 1e6, "output leaves 10 mV"),
                  (record["valid_s"] * 1e6, "within 10 mV"),
                  (record["ready_s"] * 1e6, "ready")]
        mode = "5 kHz" if record["to_5k"] else "10 kHz"
        print(f"curve mode_change tt into {mode}: ready falls {events[0][0]:.2f} us, output "
              f"leaves {events[1][0]:.2f} us, settled {events[2][0]:.1f} us, ready "
              f"{events[3][0]:.1f} us after the step")
        for axes in (top, bottom):
            for at, _ in events:
                axes.axvline(at, color="0.6", linestyle=":", linewidth=0.8)

        top.plot(time, record["vod"], color="black", linewidth=1.1)
        top.axhline(record["final"], color="0.6", linestyle="--", linewidth=0.7)
        for index, (at, label) in enumerate(events[2:]):
            top.annotate(f"{label}\n{at:.0f} µs", (at, top.get_ylim()[0]), xytext=(3, 4 + 18 * index),
                         textcoords="offset points", fontsize=7, color="0.3")
        top.set_title(f"Into {mode}, ready leads by {events[1][0] - events[0][0]:.2f} µs")
        if column == 0:
            top.set_ylabel("vod (V)")

        lanes = [("sel_5k", record["sel_5k"]), ("mode_5k", record["mode_5k"]),
                 ("ready", record["ready"])]
        for lane, (name, values) in enumerate(reversed(lanes)):
            bottom.plot(time, lane * 1.5 + values / record["dvdd"], color="black", linewidth=1.0)
        bottom.set_yticks([lane * 1.5 + 0.5 for lane in range(len(lanes))],
                          [name for name, _ in reversed(lanes)])
        bottom.set_ylim(-0.3, 1.5 * len(lanes) - 0.2)
        bottom.set_xlabel("Time after sel_5k changes (µs)")
        bottom.set_xlim(-20, time[-1])
    save(fig, options.out, "mode_change",
         f"{EXTRACTED}. signoff sim mode_change at tt, input held at 0.5 V differential, "
         f"commit {run}. Logic traces run from 0 to dvdd. Generated by {SCRIPT}.")


# ------------------------------------------------------------------
# THD of the model
# ------------------------------------------------------------------
def thd_curves(path):
    if not pathlib.Path(path).is_file():
        raise plotdata.PlotDataError(f"{path}: no such file, so the THD plot can't be made "
                                     f"until the model's THD sweep has written it")
    return plotdata.read_thd_sweep(path)


def thd(stamp, options):
    path = options.thd_sweep
    curves, failed, comment = thd_curves(path)
    frequencies = sorted({frequency for _, _, frequency in curves})
    corners = [corner for corner in plotdata.CORNERS if any(key[0] == corner for key in curves)]
    corners += sorted({corner for corner, _, _ in curves} - set(corners))
    modes = sorted({mode for _, mode, _ in curves})
    styles = ["-", "--", "-.", ":"]
    palette = ["black", "tab:blue", "tab:red", "tab:green", "tab:purple"]
    titles = {0: "10 kHz mode", 1: "5 kHz mode"}

    fig, panels = figure(columns=2, size=(SIZE_IN[0] * 1.6, SIZE_IN[1]))
    for axes, mode in zip(panels, (0, 1)):
        order = sorted((key for key in curves if key[1] == mode),
                       key=lambda key: (corners.index(key[0]), key[2]))
        for corner, _, frequency in order:
            amplitude, thd_db = curves[(corner, mode, frequency)]
            colour = palette[frequencies.index(frequency) % len(palette)]
            style = styles[corners.index(corner) % len(styles)]
            axes.plot(amplitude, thd_db, style, color=colour, marker="o", markersize=2.5,
                      linewidth=1.1, label=f"{corner}, {frequency / 1e3:g} kHz")
            print(f"curve thd {titles[mode]} {corner} {frequency / 1e3:g} kHz: "
                  f"{amplitude.size} points, {thd_db.max():.1f} dB worst")
        axes.plot(1.0, -70.0, "v", color="0.4", markersize=6, label="limit, 1 kHz at 1.0 Vpp")
        axes.set_xlim(0.0, 1.7)
        axes.set_xlabel("Differential output amplitude (Vpp)")
        axes.set_title(titles[mode] if mode in modes else f"{titles[mode]}, no points")
        axes.grid(True, which="major", color="0.85", linewidth=0.6)
        axes.legend(loc="best", frameon=False, ncol=2)
    panels[0].set_ylabel("THD (dB)")
    fig.suptitle("Total harmonic distortion of the Verilog-A model")
    left_out = f"{failed} failed points left out" if failed else "no failed points"
    save(fig, options.out, "thd", f"Verilog-A model, {' and '.join(corners)}, both modes, "
                      f"{path} ({comment}), {left_out}. Plotted at commit {stamp} by {SCRIPT}.")


PLOTS = {"magnitude": magnitude, "noise": noise, "wakeup": wakeup,
         "mode_change": mode_change, "thd": thd}


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff simulations")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"any of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--no-sim", action="store_true",
                        help="plot from the runs that this script last made")
    parser.add_argument("--thd-sweep", type=pathlib.Path, default=THD_SWEEP,
                        help=f"the model's THD sweep (default: {THD_SWEEP})")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"),
                        help="folder for the PNGs (default: doc)")
    arguments = parser.parse_args(argv)
    names = arguments.plots or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    if pathlib.Path.cwd().resolve() != ROOT:
        parser.error(f"run from the project root, {ROOT}")
    try:
        if "thd" in names:
            thd_curves(arguments.thd_sweep)
        stamp = commit()
        for name in names:
            PLOTS[name](stamp, arguments)
    except (plotdata.PlotDataError, PlotError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
