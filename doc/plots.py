#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plots.py  datasheet curves from a sign-off run
# ----------------------------------------------------------------------
"""Draws the datasheet's PNG curves from the data files of a sign-off run.

Usage: python3 doc/plots.py [RUN_FOLDER]   (default build/signoff/olexa/spec)
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
from measure import bursts_of, read_table, tian_loop_gain  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_cold_rhigh"]
NOTE = "extracted core, sign-off run"


def column(table, name):
    return np.real(table.column(name))


def stacked(time, panels, title, name, out):
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(7, 5))
    for axis, (label, values, color, draw) in zip(axes, panels):
        getattr(axis, draw)(time, values, color=color)
        axis.set_ylabel(label)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"{title} ({NOTE})")
    figure.tight_layout()
    figure.savefig(out / name, dpi=90)
    return axes


def link_plot(run, out):
    table = read_table(run / "link" / "tt" / "link.dat")
    time = table.scale * 1e9
    start = time[np.argmax(column(table, "env") > 0.5)]
    window = (time > start - 10) & (time < start + 160)
    difference = (column(table, "dp") - column(table, "dn")) * 1e3
    stacked(time[window], [
        ("envelope", column(table, "env")[window], "black", "plot"),
        ("dp - dn (mV)", difference[window], "tab:blue", "plot"),
        ("dout (V)", column(table, "dout")[window], "tab:red", "plot"),
    ], "PRBS7 at 100 Mb/s, 49 mV, tt", "link_tt.png", out)


def trim_plot(run, out):
    table = read_table(run / "trim" / "tt_sample_1" / "trim.dat")
    time = table.scale * 1e9
    difference = np.clip((column(table, "dp") - column(table, "dn")) * 1e3, -20, 20)
    vdd = column(table, "vdd")[0]
    code = sum((column(table, f"code{bit}") > vdd / 2) * (1 << bit) for bit in range(6))
    stacked(time, [
        ("code", code, "black", "plot"),
        ("dp - dn (mV)", difference, "tab:blue", "plot"),
        ("cmp (V)", column(table, "cmp"), "tab:red", "plot"),
    ], "Trim search and test ramp, tt sample 1", "trim_tt.png", out)


def loop_plot(run, out):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for corner in CORNERS:
        table = read_table(run / "loop" / corner / "loop.tian")
        (v1, v2), (i1, i2) = table.find("xl"), table.find("i(vtian)")
        gain = tian_loop_gain(v1, i1, v2, i2)
        axes[0].semilogx(table.scale, 20 * np.log10(np.abs(gain)), label=corner)
        axes[1].semilogx(table.scale, np.degrees(np.unwrap(np.angle(gain))), label=corner)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("|T| (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend()
    axes[0].set_title(f"Replica bias loop gain, Tian's probe ({NOTE})")
    figure.tight_layout()
    figure.savefig(out / "loop_gain.png", dpi=90)


def startup_plot(run, out):
    figure, axis = plt.subplots(figsize=(7, 3.5))
    runs = [(corner, corner) for corner in CORNERS] + [("ff_cold_temp_125", "ff, 125 C, 1.98 V")]
    for folder, label in runs:
        table = read_table(run / "startup" / folder / "startup.dat")
        axis.plot(table.scale * 1e9, column(table, "ct"), label=label)
    axis.set_xlim(0, 500)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("ct (V)")
    axis.legend()
    axis.set_title(f"Centre tap after enable at 20 ns ({NOTE})")
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=90)


def model_plot(run, out):
    # first rising edge and the falling edge after seven ones
    edges = [(0.0, "rising edge"), (70.0, "falling edge after seven ones")]
    figure, axes = plt.subplots(2, 2, sharey=True, figsize=(7, 4.5))
    for row, corner in enumerate(["tt", "ss_cold"]):
        folder = run / "model" / corner
        transistor = read_table(folder / "channel" / "channel.dat")
        model = read_table(folder / "model_short" / "model.dat")
        start = transistor.scale[np.argmax(column(transistor, "env") > 0.5)]
        for axis, (edge, label) in zip(axes[row], edges):
            for table, name, color in ((transistor, "transistors", "tab:blue"),
                                       (model, "model", "tab:red")):
                time = (table.scale - start) * 1e9 - edge
                window = (time > -1) & (time < 4)
                share = column(table, "dout") / column(table, "vdd")
                axis.plot(time[window], share[window], color=color, label=name)
            time = (transistor.scale - start) * 1e9 - edge
            window = (time > -1) & (time < 4)
            axis.plot(time[window], column(transistor, "env")[window], color="grey",
                      linewidth=0.7, label="envelope")
            axis.set_title(f"{corner}, {label}", fontsize=9)
            axis.grid(alpha=0.3)
        axes[row][0].set_ylabel("dout / vdd")
    for axis in axes[-1]:
        axis.set_xlabel("time from the envelope edge (ns)")
    axes[0][0].legend(loc="lower right", fontsize=7)
    figure.suptitle(f"Model against the transistors, 16-bit pattern ({NOTE})", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "model_agreement.png", dpi=90)


def cmti_plot(run, out):
    figure, axes = plt.subplots(4, 2, sharex="col", figsize=(9, 6))
    for side, (state, title) in enumerate(((0, "output low"), (1, "output high"))):
        table = read_table(run / "cmti" / f"tt_pol_1_slew_kvus_100_state_{state}" / "cmti.dat")
        time = table.scale * 1e9
        start = time[np.argmax(np.abs(column(table, "v(gnd_tx)")) > 1e-3)]
        window = (time > start - 5) & (time < start + 200)
        panels = [
            ("gnd_tx (kV)", column(table, "v(gnd_tx)") * 1e-3, "black"),
            ("ct, gp (V)", column(table, "v(ct)"), "tab:blue"),
            ("hold (V)", column(table, "hold"), "tab:green"),
            ("dout (V)", column(table, "v(dout)"), "tab:red"),
        ]
        for axis, (label, values, color) in zip(axes[:, side], panels):
            axis.plot(time[window], values[window], color=color)
            if label.startswith("ct"):
                axis.plot(time[window], column(table, "v(gp)")[window], color="tab:orange", lw=0.8)
            if label.startswith(("hold", "dout")):
                axis.set_ylim(-0.1, 2.0)
            if side == 0:
                axis.set_ylabel(label)
        axes[0, side].set_title(f"100 kV/us, {title}")
        axes[-1, side].set_xlabel("time (ns)")
    figure.suptitle(f"Ground step of 1 kV across the barrier, tt ({NOTE})")
    figure.tight_layout()
    figure.savefig(out / "cmti_tt.png", dpi=90)


def tx_plot(run, out):
    table = read_table(run / "tx" / "tt" / "tx.dat")
    time = table.scale * 1e9
    din = column(table, "v(din)") / column(table, "v(vdd)")
    vgd = column(table, "vgd") * 1e3
    rise, fall = bursts_of(time, din, np.ones_like(din))[2][0]
    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(9, 5))
    for side, (edge, title) in enumerate(((rise, "start, first burst after arming"),
                                          (fall, "quench, end of the 200 ns burst"))):
        window = (time > edge - 2) & (time < edge + 4)
        axes[0, side].plot(time[window] - edge, din[window], color="black")
        axes[1, side].plot(time[window] - edge, vgd[window], color="tab:blue", lw=0.8)
        axes[0, side].set_title(title)
        axes[1, side].set_xlabel("time from din's 50% (ns)")
    axes[0, 0].set_ylabel("din / vdd_tx")
    axes[1, 0].set_ylabel("gp - gn (mV)")
    figure.suptitle("Transmitter into the coupler and the receiver, tt\n"
                    "(schematic of olexa_tx, extracted receiver core, sign-off run)")
    figure.tight_layout()
    figure.savefig(out / "tx_tt.png", dpi=90)


def main():
    run = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/olexa/spec"
    out = ROOT / "doc"
    for plot in (link_plot, trim_plot, loop_plot, startup_plot, model_plot, cmti_plot, tx_plot):
        plot(run, out)


if __name__ == "__main__":
    main()
