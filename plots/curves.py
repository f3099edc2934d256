"""Draw the datasheet's curves from the runs that make plots leaves in build/plots."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

runs, out, swept = sys.argv[1], sys.argv[2], sys.argv[3]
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


def corner_curves(bench, name, xlabel, ylabel, scale=1.0, axis=None, setting=None, **style):
    """One curve a corner from the first two columns of a bench's table."""
    fig, axes = figure()
    draw = getattr(axes, axis or "plot")
    for corner, label in corners.items():
        folder = None if setting is None else f"{corner}_{setting}"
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
fig, axes = corner_curves("psrr", "psrr.txt", "frequency (Hz)", "supply rejection at code 32 (dB)", axis="semilogx", setting="code_32")
save(fig, "supply_rejection.png")

fig, axes = corner_curves("noise", "noise.txt", "frequency (Hz)", "output noise (nV/rtHz)", scale=1e9, axis="loglog")
save(fig, "noise.png")

fig, axes = corner_curves("trim_sweep", "trim_sweep.txt", "trim code", "out - vref (mV)", setting="sel_2v5_0", marker=".")
save(fig, "trim.png")

fig, axes = corner_curves("load_line", "load_line.txt", "out held at (V)", "current out of the pin (mA)")
axes.axhline(0, color="black", linewidth=0.5)
save(fig, "output_current.png")

# phase margin against load capacitance, both output levels
def farads(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


fig, axes = figure()
for corner, label in corners.items():
    path = os.path.join(runs, corner, "loop_load", "spec", "values.csv")
    margins = {0: {}, 1: {}}
    with open(path) as values:
        for line in values.readlines()[1:]:
            row, where = line.split(",")[:2]
            words = dict(word.split("=") for word in where.split()[1:])
            if row != "phase_margin" or "temp" in words or "vdd" in words:
                continue
            margins[round(float(words["sel_2v5"]))][farads(words["cl"])] = float(line.split(",")[2])
    for mode, style, level in ((0, "-", "1.2 V"), (1, "--", "2.5 V")):
        loads = sorted(margins[mode])
        if loads != sorted(farads(load) for load in swept.split(",")):
            sys.exit(f"curves: {path} holds the loads {loads} for the {level} mode, not {swept}")
        degrees = [margins[mode][load] for load in loads]
        largest = "beyond the sweep"
        for (low, high), (above, below) in zip(zip(loads, loads[1:]), zip(degrees, degrees[1:])):
            if above >= 45 > below:
                share = (above - 45) / (above - below)
                largest = f"{low * (high / low) ** share * 1e12:.0f} pF"
                break
        print(f"curves: {corner}, {level} mode, 45 deg up to {largest}")
        axes.semilogx([load * 1e12 for load in loads], degrees, color=colours[corner], linestyle=style,
                      marker=".", label=f"{label}, {level}, 45 deg up to {largest}")
axes.axhline(45, color="black", linewidth=0.5)
axes.set_xlabel("load capacitance on out (pF)")
axes.set_ylabel("phase margin (deg)")
axes.legend(fontsize=6)
save(fig, "phase_margin_load.png")

# sel_2v5 toggled while running
fig, panels = plt.subplots(1, 2, figsize=(6.4, 3.4), dpi=110, sharey=True)
for corner, label in corners.items():
    data = table(corner, "mode", "mode.txt")
    for axes, start in zip(panels, (5, 35)):
        axes.plot(data[:, 0] * 1e6 - start, data[:, 1], color=colours[corner], label=label)
for axes, start, edge in zip(panels, (5, 35), ("up", "down")):
    axes.grid(True, alpha=0.3)
    axes.set_xlim(-0.2, 2)
    axes.set_xlabel(f"time from sel_2v5 {edge} at {start} us (us)")
panels[0].set_ylabel("out (V)")
panels[0].legend(fontsize=7)
save(fig, "mode_change.png")
