import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))

import waveform  # noqa: E402

RUNS = ROOT / "build" / "signoff"
OUT = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def finish(figure, axis, xlabel, ylabel, title, name, **legend):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7, **legend)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / name)


def figures(run):
    values = {}
    for line in (run / "post.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    return values


def access_corners():
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=90)
    for offset, spd, label in [(-0.2, 1, "fast (SPD = 1)"), (0.2, 0, "safe (SPD = 0)")]:
        access = [figures(RUNS / f"haust.sim.access/spec/access/{corner}_spd_{spd}")["t_access_ns"]
                  for corner in CORNERS]
        axis.bar([index + offset for index in range(len(CORNERS))], access, width=0.4, label=label)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    finish(figure, axis, "corner", "CLK 50% to last Q 50% (ns)",
           "Read access, worst of four reads (access bench, extracted core)", "access_corners.png")


def split_corners():
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=90)
    runs = [figures(RUNS / f"haust.sim.split/spec/split/{corner}_spd_1") for corner in CORNERS]
    for offset, name, label in [(-0.2, "split_mv", "fast read"), (0.2, "split_safe_mv", "safe read")]:
        axis.bar([index + offset for index in range(len(CORNERS))], [run[name] for run in runs],
                 width=0.4, label=label)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    finish(figure, axis, "corner", "BL - BLB at SAE 50% (mV)",
           "Bitline split at SAE, row 15 (split bench, nominal, extracted core)", "split_corners.png")


def cycle():
    run = RUNS / "haust.sim.access/spec/access/tt_spd_1"
    waves = waveform.load(run / "access.dat", ["v(clk)", "v(done)", "v(xmacro.wlen)", "v(q0)"])
    time = waves.time * 1e9
    figure, axes = plt.subplots(4, 1, figsize=(6, 3.6), dpi=90, sharex=True)
    for axis, (name, label) in zip(axes, [("v(clk)", "CLK"), ("v(xmacro.wlen)", "WLEN"),
                                          ("v(done)", "DONE"), ("v(q0)", "Q0")]):
        axis.plot(time, waves[name], linewidth=1)
        axis.set_ylabel(label, rotation=0, labelpad=18, fontsize=8)
        axis.set_yticks([])
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(40, 62)
    axes[0].set_title("Two reads at 100 MHz, fast mode (access bench, tt, extracted core)", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "cycle_tt.png")


def split():
    waves = waveform.load(RUNS / "haust.sim.split/spec/split/tt_spd_1/split.dat",
                          ["v(bl0)", "v(blb0)", "v(xcore.rbl)", "v(xcore.sae)"])
    time = waves.time * 1e9
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=90)
    for name, label in [("v(bl0)", "BL0"), ("v(blb0)", "BLB0"), ("v(xcore.rbl)", "RBL"), ("v(xcore.sae)", "SAE")]:
        axis.plot(time, waves[name], label=label)
    finish(figure, axis, "time (ns)", "V",
           "Fast, then safe read of row 15 (split bench, tt, extracted core)", "read_split_tt.png", ncol=2)


def butterfly():
    waves = waveform.load(RUNS / "haust.sim.snm/spec/snm/ff_vdd_1.62/snm.dat",
                          ["v(drive)", "v(xleft.qb)", "v(xright.q)"])
    figure, axis = plt.subplots(figsize=(3.6, 3.6), dpi=90)
    axis.plot(waves["v(drive)"], waves["v(xleft.qb)"], label="QB against Q")
    axis.plot(waves["v(xright.q)"], waves["v(drive)"], label="Q against QB")
    finish(figure, axis, "Q (V)", "QB (V)", "Read butterfly, ff, 1.62 V, 85 C (snm bench, schematic)",
           "read_butterfly_ff.png")


def wake():
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=90)
    for temp in (-40, 85):
        waves = waveform.load(RUNS / f"haust.sim.wake/spec/wake/ss_temp_{temp}/wake.dat",
                              ["v(pd)", "v(xmacro.vddp)", "v(done)", "v(q0)"])
        time = waves.time * 1e9
        axis.plot(time, waves["v(xmacro.vddp)"], label=f"VDDP, {temp} C")
        axis.plot(time, waves["v(q0)"], linestyle="--", label=f"Q0, {temp} C")
    axis.plot(time, waves["v(pd)"], color="black", linewidth=0.8, label="PD")
    axis.set_xlim(70, 105)
    finish(figure, axis, "time (ns)", "V",
           "Power-down and wake-up to the first read (wake bench, ss, 1.62 V, extracted core)", "wake_ss.png", ncol=2)


if __name__ == "__main__":
    OUT.mkdir(exist_ok=True)
    access_corners()
    split_corners()
    cycle()
    split()
    butterfly()
    wake()
