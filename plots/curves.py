"""Draw the datasheet's curves from the runs that make plots leaves in build/plots."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

runs, out = sys.argv[1], sys.argv[2]
corners = {"tt": "tt, 3.3 V, 27 C", "ss_cold": "ss, 3.0 V, -40 C", "ff_hot": "ff, 3.6 V, 105 C"}
colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def table(corner, bench, name, subfolder="", folder=None):
    pattern = os.path.join(runs, corner, bench, "spec", bench, folder or corner, subfolder, name)
    paths = glob.glob(pattern)
    if len(paths) != 1:
        sys.exit(f"curves: {pattern} matches {len(paths)} files")
    data = numpy.loadtxt(paths[0], ndmin=2)
    if data.size == 0:
        sys.exit(f"curves: {paths[0]} is empty")
    return data


def figure(height=3.4):
    fig, axes = plt.subplots(figsize=(6.4, height), dpi=110)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, name):
    path = os.path.join(out, name)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    if os.path.getsize(path) > 400_000:
        sys.exit(f"curves: {path} is over 400 kB")


def corner_curves(bench, name, xlabel, ylabel, scale=1.0, axis=None, code=None, **style):
    """One curve a corner from the first two columns of a bench's table."""
    fig, axes = figure()
    draw = getattr(axes, axis or "plot")
    for corner, label in corners.items():
        folder = None if code is None else f"{corner}_code_{code}"
        data = table(corner, bench, name, folder=folder)
        draw(data[:, 0], data[:, 1] * scale, color=colours[corner], label=label, **style)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=8)
    return fig, axes


# loop gain and phase
fig, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=110, sharex=True)
for corner, label in corners.items():
    data = table(corner, "loop", "loop.txt")
    frequency, gain_db, phase_deg = data[:, 0], data[:, 1], data[:, 3]
    below = numpy.argmax(gain_db < 0)
    share = gain_db[below - 1] / (gain_db[below - 1] - gain_db[below])
    unity = frequency[below - 1] * (frequency[below] / frequency[below - 1]) ** share
    margin = 180 + phase_deg[below - 1] + share * (phase_deg[below] - phase_deg[below - 1])
    gain.semilogx(frequency, gain_db, color=colours[corner], label=label)
    phase.semilogx(frequency, phase_deg, color=colours[corner],
                   label=f"{label}, margin {margin:.1f} deg at {unity / 1e6:.2f} MHz")
for axes in (gain, phase):
    axes.grid(True, which="both", alpha=0.3)
gain.set_ylabel("loop gain (dB)")
gain.set_ylim(-60, 90)
gain.legend(fontsize=8)
phase.set_ylabel("phase (deg)")
phase.set_ylim(-270, 0)
phase.set_xlabel("frequency (Hz)")
phase.legend(fontsize=7)
save(fig, "loop_gain.png")

# wake-up at codes 0, 32 and 63, transistors and model, against the final level
codes = (0, 32, 63)
fig, panels = plt.subplots(len(codes), 1, figsize=(6.4, 6.4), dpi=110, sharex=True)
for code, axes in zip(codes, panels):
    axes.grid(True, alpha=0.3)
    for corner, label in corners.items():
        data = table(corner, "wakeup", "wakeup.txt", folder=f"{corner}_code_{code}")
        model = table(corner, "model", "wakeup.txt", f"wakeup_model_code{code}")
        for curve, style, kind in ((data, "-", "transistors"), (model, "--", "model")):
            final = curve[-1, 1]
            axes.plot(curve[:, 0] * 1e6, (curve[:, 1] - final) * 1e3, color=colours[corner],
                      linestyle=style, label=f"{label}, {kind}")
    for band in (-1, 1):
        axes.axhline(band, color="black", linewidth=0.5)
    axes.set_ylim(-10, 10)
    axes.set_ylabel(f"code {code}\nout - final (mV)")
panels[0].legend(fontsize=6, ncol=2)
panels[-1].set_xlim(2, 6)
panels[-1].set_xlabel("time (us), pd released at 2 us")
save(fig, "wake_up.png")

# supply rejection, noise, offset against code, output current
fig, axes = corner_curves("psrr", "psrr.txt", "frequency (Hz)", "supply rejection at code 32 (dB)", axis="semilogx", code=32)
save(fig, "supply_rejection.png")

fig, axes = corner_curves("noise", "noise.txt", "frequency (Hz)", "output noise (nV/rtHz)", scale=1e9, axis="loglog")
save(fig, "noise.png")

fig, axes = corner_curves("trim_sweep", "trim_sweep.txt", "trim code", "out - vref (mV)", marker=".")
save(fig, "trim.png")

fig, axes = corner_curves("load_line", "load_line.txt", "out held at (V)", "current out of the pin (mA)")
axes.axhline(0, color="black", linewidth=0.5)
save(fig, "output_current.png")
