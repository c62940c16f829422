"""Figures of a memory study run: trips against conditioning samples, and the residue nodes in time."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model.memory import load_records

TARGETS = (1, 4, 7)


def trips_figure(runs, path):
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4))
    for axis, comparator in zip(axes, TARGETS):
        for corner, data in runs.items():
            for order, style in (("up", "-o"), ("down", "--s")):
                found = sorted((s["depth"], s["trip_mv"]) for s in data["searches"]
                               if s["comparator"] == comparator and s["order"] == order)
                depths, trips = zip(*found)
                axis.plot(depths, trips, style, label=f"{corner} {order}")
        axis.set_title(f"comparator {comparator}")
        axis.set_xlabel("conditioning samples")
        axis.set_xticks(range(4))
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("trip (mV)")
    axes[0].legend(fontsize=7)
    figure.suptitle("memory_study, extracted slice, 50 ps with trtol = 1, trips to 0.05 mV")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def residue_figure(folder, corner, comparator, start_ns, stop_ns, path):
    figure, axes = plt.subplots(4, 1, figsize=(8, 8), sharex=True)
    for order in ("up", "down"):
        waves = np.load(os.path.join(folder, f"{order}_50ps", "waveforms.npz"))
        time = waves["time"] * 1e9
        keep = (time >= start_ns) & (time <= stop_ns)
        inner = f"xcore.xslice{comparator}."
        axes[0].plot(time[keep], 1e3 * (waves["xcore.holdp"] - waves["xcore.holdn"])[keep], label=order)
        axes[1].plot(time[keep], 1e3 * (waves[inner + "pre_p"] - waves[inner + "pre_n"])[keep], label=order)
        axes[2].plot(time[keep], (waves[inner + "master_p"] - waves[inner + "master_n"])[keep], label=order)
        axes[3].plot(time[keep], waves["xcore.lclk"][keep], label=order)
    axes[0].set_ylabel("hold diff (mV)")
    axes[1].set_ylabel("pre_p - pre_n (mV)")
    axes[1].set_ylim(-60, 60)
    axes[2].set_ylabel("master diff (V)")
    axes[3].set_ylabel("lclk (V)")
    axes[3].set_xlabel("time (ns)")
    axes[0].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"memory_study, {corner}, comparator {comparator}")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", help="corner=folder of a memory_study run")
    parser.add_argument("--window", nargs=2, type=float, default=(20.0, 60.0))
    arguments = parser.parse_args()
    runs = {}
    folders = {}
    for run in arguments.runs:
        corner, folder = run.split("=", 1)
        runs[corner] = load_records(os.path.join(folder, "memory_records_50ps.json"))
        folders[corner] = folder
    os.makedirs(arguments.output, exist_ok=True)
    trips_figure(runs, os.path.join(arguments.output, "memory_trips.png"))
    for corner, folder in folders.items():
        for comparator in TARGETS:
            residue_figure(folder, corner, comparator, *arguments.window,
                           os.path.join(arguments.output, f"memory_residue_{corner}_c{comparator}.png"))


if __name__ == "__main__":
    main()
