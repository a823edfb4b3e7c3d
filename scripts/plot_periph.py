#!/usr/bin/env python3
"""Periphery timing plots for the datasheet.

Reruns the periph_timing decks that `signoff sim` wrote, with a short
control block of its own, and draws:
  doc/periph_phases.png  read and write phases at tt
  doc/periph_trim.png    ACC to SAE against TRIM, with the word line, per corner
usage: plot_periph.py RUNDIR [RUNDIR ...]   (run folders holding run.sp, tt first)
"""
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WAVES = ["acc", "pch_b", "wlen", "wden", "wl0", "wl5", "sae"]


def circuit(rundir):
    """The deck up to its control block."""
    with open(os.path.join(rundir, "run.sp")) as f:
        text = f.read()
    return text[:text.index(".control")]


def spiceinit(home):
    """One thread, and the kit's compiled PSP model."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                        "ngspice", "osdi")
    with open(os.path.join(home, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
        for lib in ("psp103.osdi", "psp103_nqs.osdi"):
            f.write(f"osdi '{os.path.join(osdi, lib)}'\n")


def ngspice(rundir, control, out):
    deck = os.path.join(out, "plot.sp")
    with open(deck, "w") as f:
        f.write(circuit(rundir) + control + ".endc\n.end\n")
    spiceinit(out)
    env = dict(os.environ, HOME=out)
    run = subprocess.run(["ngspice", "-b", deck], cwd=rundir, capture_output=True, text=True,
                         env=env)
    if run.returncode != 0 or "Error" in run.stdout + run.stderr:
        sys.exit(f"ngspice failed in {rundir}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def phases(rundir, out):
    data = os.path.join(out, "waves.txt")
    vecs = " ".join(f"v({w})" for w in WAVES)
    ngspice(rundir, f".control\nsave {vecs}\ntran 10p 28n\nset wr_singlescale\n"
                    f"wrdata {data} {vecs}\n", out)
    table = np.loadtxt(data)
    return table[:, 0], {w: table[:, i + 1] for i, w in enumerate(WAVES)}


def trim(rundir, out):
    """ACC 50% to WL15 and SAE 50% in the first read, for each code."""
    lines = [".control", "save v(acc) v(wl15) v(sae)", "let vh = vsup/2"]
    for code in range(8):
        lines += [f"alterparam code={code}", "reset", "tran 10p 4n",
                  "meas tran twl trig v(acc) val=$&vh rise=1 targ v(wl15) val=$&vh rise=1 > /dev/null",
                  "meas tran tsae trig v(acc) val=$&vh rise=1 targ v(sae) val=$&vh rise=1 > /dev/null",
                  f'echo "point {code} $&twl $&tsae"']
    log = ngspice(rundir, "\n".join(lines) + "\n", out)
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("point ")]
    return np.array(rows, dtype=float)


def corner_name(rundir):
    with open(os.path.join(rundir, "run.sp")) as f:
        first = f.readline()
    return first.split("run at ")[1].split(", res")[0].strip()


def main():
    rundirs = [os.path.abspath(d) for d in sys.argv[1:]]
    if not rundirs:
        sys.exit(__doc__)
    with tempfile.TemporaryDirectory() as tmp:
        outs = []
        for i in range(len(rundirs) + 1):
            outs.append(os.path.join(tmp, str(i)))
            os.makedirs(outs[-1])
        with ThreadPoolExecutor(max_workers=2) as pool:
            wave = pool.submit(phases, rundirs[0], outs[0])
            trims = [pool.submit(trim, d, outs[i + 1]) for i, d in enumerate(rundirs)]
            t, v = wave.result()
            points = [p.result() for p in trims]

    # phases
    fig, axes = plt.subplots(2, 1, figsize=(7, 5.2))
    for ax, (start, title, lines) in zip(axes, [
            (10.6, "read word 0", ["acc", "pch_b", "wlen", "wl0", "sae"]),
            (20.6, "write word 5", ["acc", "pch_b", "wlen", "wden", "wl5", "sae"])]):
        keep = (t >= start * 1e-9) & (t <= (start + 6.5) * 1e-9)
        for name in lines:
            ax.plot(t[keep] * 1e9, v[name][keep], label=name.upper(), lw=1.2)
        ax.set_title(f"{title}, {corner_name(rundirs[0])}, TRIM = 7", fontsize=9)
        ax.set_ylabel("V")
        ax.legend(fontsize=7, ncol=6, loc="center right")
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "docs", "periph_phases.png"), dpi=90)

    # trim
    fig, ax = plt.subplots(figsize=(6, 4))
    for d, p in zip(rundirs, points):
        line = ax.plot(p[:, 0], p[:, 2] * 1e9, "o-", label=f"SAE, {corner_name(d)}")
        ax.axhline(p[0, 1] * 1e9, color=line[0].get_color(), ls="--", lw=0.8)
    ax.set_xlabel("TRIM code")
    ax.set_ylabel("ACC 50% to SAE 50% (ns)")
    ax.set_title("sense-enable delay against TRIM; dashed: word line 50%", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "docs", "periph_trim.png"), dpi=90)
    for d, p in zip(rundirs, points):
        print(corner_name(d), " ".join(f"{x * 1e9:.3f}" for x in p[:, 2]), f"wl {p[0, 1] * 1e9:.3f}")


if __name__ == "__main__":
    main()
