"""Sense amplifier plots: offset histogram and the ss read waveform.

Run from the project root after
  signoff sim signoff/clinch.toml sa_offset --corner tt --samples 40
  signoff sim signoff/clinch.toml sa_offset --corner ss --samples 0 --out build/signoff/sense_ss
"""
import glob
import os
import re
import shutil
import subprocess

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SAMPLES = "build/signoff/clinch.sim.sa_offset/spec/sa_offset/tt_sample_*/run.log"
SS_RUN = "build/signoff/sense_ss/spec/sa_offset/ss"
WORK = "build/plot"


def offsets():
    values = []
    for log in glob.glob(SAMPLES):
        match = re.search(r"^offset_mv = (\S+)", open(log).read(), re.M)
        if not match:
            raise SystemExit(f"no offset in {log}")
        values.append(float(match.group(1)))
    if len(values) != 40:
        raise SystemExit(f"expected 40 samples, found {len(values)}")
    return np.array(values)


def histogram(values):
    sigma = values.std(ddof=1)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.hist(values, bins=np.arange(-40, 42.5, 5), color="tab:blue", edgecolor="black")
    ax.set_xlabel("input offset V(BL) - V(BLB) (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"tt, 40 mismatch samples: mean {values.mean():.1f} mV, sigma {sigma:.1f} mV",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig("doc/sense_amp_offset.png")


# read waveform at ss with a 90 mV split, from the signoff deck of that corner
def waveform():
    os.makedirs(WORK, exist_ok=True)
    for name in ("cells.spice",):
        shutil.copy(os.path.join(SS_RUN, name), WORK)
    shutil.copy("build/signoff/sense_ss/spice/.spiceinit", WORK)
    deck = open(os.path.join(SS_RUN, "run.sp")).read()
    deck = deck[:deck.index(".control")] + """.control
alterparam vin = 0.09
reset
tran 2p 3.5n
wrdata wave.txt v(sae) v(bl) v(blb) v(xsa.latch_bl) v(xsa.latch_blb) v(q)
.endc
.end
"""
    open(os.path.join(WORK, "wave.sp"), "w").write(deck)
    subprocess.run(["ngspice", "-b", "wave.sp"], cwd=WORK, check=True,
                   stdout=subprocess.DEVNULL)
    data = np.loadtxt(os.path.join(WORK, "wave.txt"))
    time = data[:, 0] * 1e9
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), dpi=100, sharex=True)
    top.plot(time, data[:, 3], label="BL")
    top.plot(time, data[:, 5], label="BLB")
    top.set_ylabel("V")
    top.set_title("ss, 1.08 V, -40 C, split 90 mV: bit lines (kickback)", fontsize=9)
    top.legend(fontsize=8)
    for column, label in ((1, "SAE"), (7, "LATCH_BL"), (9, "LATCH_BLB"), (11, "Q")):
        bottom.plot(time, data[:, column], label=label)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=8, ncol=2)
    fig.tight_layout()
    fig.savefig("doc/sense_amp_read_ss.png")


histogram(offsets())
waveform()
