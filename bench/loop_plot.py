#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(folder, output, n="12"):
    table = np.genfromtxt(Path(folder) / "cycles.csv", delimiter=",", names=True)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True, height_ratios=[3, 1])
    top.plot(table["cycle"], table["error_ps"], marker=".", linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.5)
    top.axvspan(table["cycle"][-15], table["cycle"][-1], color="0.9", label="last 15 cycles")
    top.legend(loc="upper right", fontsize="small")
    top.set_ylabel("t(fb) - t(ref_clk) / ps")
    top.set_xlim(-0.5, table["cycle"][-1] + 0.5)
    top.set_title(f"Transistor loop, N = {n}, {Path(folder).name} (schematic)")
    bottom.step(table["cycle"], table["q"], where="mid")
    bottom.set_ylabel("q")
    bottom.set_xlabel("reference cycle from the alignment")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
