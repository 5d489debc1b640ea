"""Plot of one receiver run for the docs: python3 scripts/plot_rx.py RX_DAT PNG [VDD]."""

import os
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import rxmeasure  # noqa: E402


def main():
    source, target = sys.argv[1], sys.argv[2]
    vdd = float(sys.argv[3]) if len(sys.argv) > 3 else 1.8
    table = rxmeasure.read_table(source, rxmeasure.NEEDED)
    time = table["time"] * 1e9
    keep = numpy.arange(0, len(time), max(1, len(time) // 20000))
    figure, axes = pyplot.subplots(3, 1, figsize=(8, 5), sharex=True)
    axes[0].plot(time[keep], 1e3 * table["v(emf)"][keep], linewidth=0.3)
    axes[0].set_ylabel("EMF (mV)")
    level = table["v(xrx.det_out)"] - table["v(xrx.rep_out)"]
    axes[1].plot(time[keep], 1e3 * level[keep], linewidth=0.8)
    axes[1].set_ylabel("det - rep (mV)")
    axes[2].plot(time[keep], table["v(data)"][keep], linewidth=0.8, label="data")
    axes[2].plot(time[keep], table["v(qclk)"][keep], linewidth=0.5, alpha=0.5, label="qclk")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (ns)")
    axes[2].legend(loc="upper right", fontsize=7)
    pattern, decided = rxmeasure.decide(table, vdd)
    axes[0].set_title(f"sent {''.join(pattern)}, decided {''.join(bit or 'x' for bit in decided)}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main()
