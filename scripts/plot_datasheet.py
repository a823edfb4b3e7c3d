#!/usr/bin/env python3
"""Datasheet plots of the macro.

Usage, from the project's root:
  python3 scripts/plot_datasheet.py butterfly RUNS   (signoff sim ... butterfly --out RUNS)
  python3 scripts/plot_datasheet.py split RUNS       (make trim's run folder, build/trim_run)
  python3 scripts/plot_datasheet.py read RUN         (one read_path run folder at ss)
"""
import csv
import os
import shutil
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def load(path, columns):
    if not os.path.exists(path):
        raise SystemExit(f"plot_datasheet: missing {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 10:
        raise SystemExit(f"plot_datasheet: {path} is not a table of {columns} columns")
    return data


# butterfly of the two halves at 1.08 V, each corner
def butterfly(runs):
    fig, axes = plt.subplots(1, 5, figsize=(10, 2.9), dpi=100, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        folder = os.path.join(runs, "spec", "butterfly", f"{corner}_vdd_1.08")
        rising = load(os.path.join(folder, "butterfly_up.txt"), 4)
        falling = load(os.path.join(folder, "butterfly_down.txt"), 4)
        axis.plot(rising[:, 0], rising[:, 1], color="tab:blue", label="plain half")
        axis.plot(rising[:, 3], rising[:, 2], color="tab:red", label="Schmitt half, rising")
        axis.plot(falling[:, 3], falling[:, 2], color="tab:red", linestyle="--",
                  label="Schmitt half, falling")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("QB (V)", fontsize=8)
        axis.set_aspect("equal")
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("Q (V)", fontsize=8)
    axes[0].legend(fontsize=6, loc="upper right")
    fig.suptitle("read butterfly at 1.08 V, word line on, bit lines at the supply", fontsize=9)
    fig.tight_layout()
    fig.savefig("doc/butterfly_1v08.png")


# split against the code from make trim's steps, each corner at 1.08 V and 125 C
def split(runs):
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        path = os.path.join(runs, "spec", "trim", corner, "steps.csv")
        if not os.path.exists(path):
            raise SystemExit(f"plot_datasheet: missing {path}")
        rows = list(csv.DictReader(open(path)))
        if not rows:
            raise SystemExit(f"plot_datasheet: {path} holds no steps")
        # the wiring that the search ran first is the corner's thinner one
        thinner = rows[0]["wiring"]
        low_hot = [row for row in rows if row["wiring"] == thinner and row["status"] != "error"
                   and float(row["vdd"]) == 1.08 and float(row["temp"]) == 125]
        if len(low_hot) < 2:
            raise SystemExit(f"plot_datasheet: {path} has fewer than two codes at 1.08 V, 125 C")
        codes = [int(row["code"]) for row in low_hot]
        left.plot(codes, [float(row["split_mv"]) for row in low_hot], marker="o", label=corner)
        right.plot(codes, [float(row["t_access_ns"]) for row in low_hot], marker="o",
                   label=corner)
    left.axhline(90, color="black", linestyle=":", linewidth=1)
    left.set_xlabel("TRIM")
    left.set_ylabel("smallest split at SAE (mV)")
    right.set_xlabel("TRIM")
    right.set_ylabel("read access (ns)")
    left.legend(fontsize=7)
    fig.suptitle("make trim's steps at 1.08 V, 125 C: read_path, extracted column, the "
                 "corner's thinner wiring", fontsize=9)
    fig.tight_layout()
    fig.savefig("doc/split_vs_trim.png")


# one write and one read at ss, from the run's own deck with its waveforms written
def read(run):
    work = "build/plot_read"
    os.makedirs(work, exist_ok=True)
    for name in ("cells.spice", "run.sp"):
        if not os.path.exists(os.path.join(run, name)):
            raise SystemExit(f"plot_datasheet: missing {name} in {run}")
        shutil.copy(os.path.join(run, name), work)
    spiceinit = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(run.rstrip("/")))),
                             "spice", ".spiceinit")
    if os.path.exists(spiceinit):
        shutil.copy(spiceinit, work)
    deck = open(os.path.join(work, "run.sp")).read()
    deck = deck[:deck.index(".control")] + """.control
save clk xdut.acc xdut.xcore.pch_b xdut.xcore.wl0 xdut.xcore.wl15 xdut.xcore.sae
+ xdut.xcore.wden xdut.xcore.xarray.xcol0.bl xdut.xcore.xarray.xcol0.blb q0
tran 10p 46n
wrdata wave.txt v(clk) v(xdut.acc) v(xdut.xcore.pch_b) v(xdut.xcore.wl0)
+ v(xdut.xcore.wl15) v(xdut.xcore.sae) v(xdut.xcore.wden) v(xdut.xcore.xarray.xcol0.bl)
+ v(xdut.xcore.xarray.xcol0.blb) v(q0)
.endc
.end
"""
    open(os.path.join(work, "wave.sp"), "w").write(deck)
    subprocess.run(["ngspice", "-b", "wave.sp"], cwd=work, check=True, stdout=subprocess.DEVNULL)
    data = load(os.path.join(work, "wave.txt"), 20)
    time = data[:, 0] * 1e9
    trace = {name: data[:, 2 * index + 1] for index, name in enumerate(
        ["CLK", "ACC", "PCH_B", "WL0", "WL15", "SAE", "WDEN", "BL", "BLB", "Q0"])}

    # timing diagram: write W15, read W15, read W0
    fig, axes = plt.subplots(7, 1, figsize=(7, 6), dpi=100, sharex=True)
    for axis, name in zip(axes, ["CLK", "ACC", "PCH_B", "WDEN", "WL15", "WL0", "SAE"]):
        axis.plot(time, trace[name], linewidth=1)
        axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_yticks([])
        axis.set_xlim(14, 46)
    axes[-1].set_xlabel("time (ns)")
    fig.suptitle("ss, 1.08 V, -40 C: write W15 (15 ns), read W15 (25 ns), read W0 (35 ns), "
                 "read W15 (45 ns)", fontsize=9)
    fig.tight_layout()
    fig.savefig("doc/cycle_ss.png")

    # the read of W0 after W15
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    window = (time > 34.8) & (time < 39)
    for name in ("WL0", "SAE", "Q0", "CLK"):
        top.plot(time[window], trace[name][window], label=name)
    top.set_ylabel("V")
    top.legend(fontsize=7, ncol=4)
    bottom.plot(time[window], trace["BL"][window], label="BL, column 0")
    bottom.plot(time[window], trace["BLB"][window], label="BLB, column 0")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7)
    fig.suptitle("read of W0 at ss, 1.08 V, -40 C, extracted column", fontsize=9)
    fig.tight_layout()
    fig.savefig("doc/read_ss.png")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("butterfly", "split", "read"):
        raise SystemExit(__doc__)
    {"butterfly": butterfly, "split": split, "read": read}[sys.argv[1]](sys.argv[2])
    print(f"plot_datasheet: {sys.argv[1]} written")
