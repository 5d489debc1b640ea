"""Datasheet curves from a signoff run's spec folder: python3 scripts/plot_curves.py KIND SPEC_FOLDER PNG.

KIND is s11 (reruns each corner's LNA deck with a wider sweep), ring (f(code) from ring_cal), detune
(gain against carrier from the small carriers of rx), or model (the model's noisy 0 and 1 levels against its
decision level).
"""

import math
import os
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NUMBER = r"([-+0-9.eE]+)"


def corner_folders(spec, bench):
    found = [(corner, os.path.join(spec, bench, corner)) for corner in CORNERS
             if os.path.isdir(os.path.join(spec, bench, corner))]
    if not found:
        raise SystemExit(f"no corner folders of {bench} in {spec}")
    return found


def read_log(folder):
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise SystemExit(f"{path} is missing")
    with open(path) as stream:
        return stream.read()


# S11 OVER THE BAND

def s11_curve(folder):
    with open(os.path.join(folder, "lna.sp")) as stream:
        deck = stream.read()
    head = deck[:deck.index("\ndelete all")]
    with tempfile.TemporaryDirectory() as work:
        lines = [head, "sp lin 201 2.2g 2.7g", "let s11_curve = db(s_1_1)",
                 "wrdata s11.dat s11_curve", ".endc", ".end", ""]
        with open(os.path.join(work, "s11.sp"), "w") as stream:
            stream.write("\n".join(lines))
        subprocess.run(["ngspice", "-b", "s11.sp"], cwd=work, check=True, capture_output=True)
        rows = [line.split() for line in open(os.path.join(work, "s11.dat")) if line.strip()]
    return [float(row[0]) / 1e9 for row in rows], [float(row[1]) for row in rows]


def plot_s11(spec, target):
    figure, axes = pyplot.subplots(figsize=(5, 3.2))
    for corner, folder in corner_folders(spec, "lna"):
        frequency, s11 = s11_curve(folder)
        axes.plot(frequency, s11, label=corner, linewidth=1)
    axes.axvspan(2.40, 2.48, color="grey", alpha=0.15)
    axes.axhline(-10, color="red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=7)
    return figure


# RING FREQUENCY AGAINST CODE

def plot_ring(spec, target):
    figure, axes = pyplot.subplots(figsize=(5, 3.2))
    for corner, folder in corner_folders(spec, "ring_cal"):
        text = read_log(folder)
        points = sorted((int(code), float(mhz)) for code, mhz in re.findall(rf"^f(\d+)_mhz = {NUMBER}$", text, re.M))
        calibrated = re.search(rf"^code = (\d+)$", text, re.M)
        if not points or not calibrated:
            raise SystemExit(f"{folder}: no table or no code")
        axes.plot([code for code, _ in points], [mhz for _, mhz in points], marker="o", markersize=3,
                  label=f"{corner} (code {calibrated.group(1)})", linewidth=1)
    axes.axhspan(9.8, 10.2, color="grey", alpha=0.15)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("quench frequency (MHz)")
    axes.legend(fontsize=7)
    return figure


# GAIN AGAINST CARRIER

def plot_detune(spec, target):
    figure, axes = pyplot.subplots(figsize=(5, 3.2))
    for corner, folder in corner_folders(spec, "rx"):
        path = os.path.join(folder, "command.log")
        if not os.path.isfile(path):
            raise SystemExit(f"{path} is missing")
        points = re.findall(rf"^carrier {NUMBER} GHz: {NUMBER} mV$", open(path).read(), re.M)
        if not points:
            raise SystemExit(f"{folder}: no carrier lines")
        best = max(float(mv) for _, mv in points)
        axes.plot([float(ghz) for ghz, _ in points], [20 * math.log10(float(mv) / best) for _, mv in points],
                  marker="o", markersize=3, label=corner, linewidth=1)
    axes.axvspan(2.40, 2.48, color="grey", alpha=0.15)
    axes.set_xlabel("carrier (GHz)")
    axes.set_ylabel("level against the best carrier (dB)")
    axes.legend(fontsize=7)
    return figure


# MODEL LEVEL DISTRIBUTIONS

def plot_model(spec, target):
    folders = corner_folders(spec, "model")
    figure, axes = pyplot.subplots(1, len(folders), figsize=(2.2 * len(folders), 2.8), sharey=True, squeeze=False)
    for axis, (corner, folder) in zip(axes[0], folders):
        decision = re.search(rf"^decision_mv = {NUMBER}$", read_log(folder), re.M)
        path = os.path.join(folder, "model", "model.log")
        if not decision or not os.path.isfile(path):
            raise SystemExit(f"{folder}: no decision level or no model log")
        levels = {0: [], 1: []}
        for line in open(path):
            fields = line.split()
            if len(fields) == 4 and fields[0] == "noisy":
                levels[int(fields[1])].append(1e3 * float(fields[3]))
        if not levels[0] or not levels[1]:
            raise SystemExit(f"{path}: no noisy levels")
        top = max(max(levels[0]), max(levels[1]))
        bins = [top * k / 60 for k in range(61)]
        axis.hist(levels[0], bins=bins, alpha=0.6, label="0", log=True)
        axis.hist(levels[1], bins=bins, alpha=0.6, label="1", log=True)
        axis.axvline(float(decision.group(1)), color="red", linewidth=0.8)
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("level (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("quenches")
    axes[0][0].legend(fontsize=7)
    return figure


def main():
    kinds = {"s11": plot_s11, "ring": plot_ring, "detune": plot_detune, "model": plot_model}
    if len(sys.argv) != 4 or sys.argv[1] not in kinds:
        raise SystemExit(__doc__)
    kind, spec, target = sys.argv[1:]
    figure = kinds[kind](spec, target)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main()
