#!/usr/bin/env python3
"""ST8T half transfer curves plot.

Reads the table that tests/cases/st8t_transfer.sp writes at tt and draws
doc/st8t_transfer.png. Run from the project root after
  signoff sim scripts/cell.toml transfer --corner tt
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

DEFAULT_TABLE = "build/signoff/cell.sim.transfer/spec/transfer/tt/st8t_transfer.csv"


def crossing(vin, vout, level):
    """First input at which the output crosses level."""
    above = vout > level
    index = np.flatnonzero(above[:-1] != above[1:])[0]
    x0, x1 = vin[index], vin[index + 1]
    y0, y1 = vout[index], vout[index + 1]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def main():
    table = sys.argv[1] if len(sys.argv) > 1 else DEFAULT_TABLE
    output = sys.argv[2] if len(sys.argv) > 2 else "doc/st8t_transfer.png"
    data = np.loadtxt(table, skiprows=1)
    # columns: sweep, up input, plain up, Schmitt up, down input, Schmitt down
    vin_up, plain_up, st_up = data[:, 1], data[:, 2], data[:, 3]
    vin_down, st_down = data[:, 4], data[:, 5]
    vdd = vin_up.max()
    half = vdd / 2

    vm_plain = crossing(vin_up, plain_up, half)
    vsph = crossing(vin_up, st_up, half)
    vspl = crossing(vin_down, st_down, half)

    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    ax.plot(vin_up, plain_up, color="tab:gray", label=f"plain half (VM = {vm_plain:.3f} V)")
    ax.plot(vin_up, st_up, color="tab:blue", label=f"Schmitt half, IN up (VSPH = {vsph:.3f} V)")
    ax.plot(vin_down, st_down, color="tab:red", linestyle="--",
            label=f"Schmitt half, IN down (VSPL = {vspl:.3f} V)")
    ax.axhline(half, color="black", linewidth=0.5, linestyle=":")
    ax.set_xlabel("IN (V)")
    ax.set_ylabel("OUT (V)")
    ax.set_title(f"ST8T half transfer curves, tt {vdd:.2f} V 25 C, word line off")
    ax.set_xlim(0, vdd)
    ax.set_ylim(-0.02, vdd + 0.02)
    ax.grid(True, linewidth=0.3)
    ax.legend(loc="lower left")
    fig.tight_layout()
    fig.savefig(output)


if __name__ == "__main__":
    main()
