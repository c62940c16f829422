"""Datasheet plots from a whole sign-off run: python doc/plots.py RUN_FOLDER OUT_FOLDER."""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model.converter import RECORD_SAMPLES, SAMPLE_RATE, Parameters, Sine, FULL_SCALE_MV, model_sndr_db
from model.measure import COMPARATORS, THRESHOLDS_MV, dnl_lsb
from model.waveform import load_wrdata, sample, sampled_codes
from ramp_codes import FLUSH_CLOCKS, LATENCY_CLOCKS

SIZE = (5.0, 3.2)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def ramp_transfer(spec, out):
    record = load_wrdata(os.path.join(spec, "ramp", "tt", "ramp.txt"), ["clkp", "rstn", "vdiff", "code0", "code1", "code2"])
    edges, codes = sampled_codes(record, 1.8, FLUSH_CLOCKS, LATENCY_CLOCKS)
    vin_mv = 1e3 * sample(record["time"], record["vdiff"], edges)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.step(vin_mv, codes, where="post", label="ramp, tt")
    for threshold in THRESHOLDS_MV:
        axes.axvline(threshold, color="0.85", linewidth=0.8, zorder=0)
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("code")
    axes.set_yticks(range(8))
    axes.set_title("Transfer on a 200 MS/s ramp, tt, extracted slice")
    save(figure, os.path.join(out, "ramp_transfer.png"))


def trim_trips(log):
    text = open(log).read()
    trips = {}
    for kind in ("untrimmed", "trimmed"):
        values = [re.search(rf"^{kind}_trip_c{k}_mv = (\S+)", text, re.M) for k in range(1, COMPARATORS + 1)]
        if not all(values):
            raise SystemExit(f"{log}: {kind} trips missing")
        trips[kind] = np.array([float(value.group(1)) for value in values])
    return trips


def dnl_samples(spec, out):
    folder = os.path.join(spec, "trim")
    samples = sorted(name for name in os.listdir(folder) if name.startswith("tt_sample_"))
    if not samples:
        raise SystemExit(f"{folder} holds no samples")
    figure, (before, after) = plt.subplots(1, 2, figsize=(7.0, 3.0), sharey=True)
    codes = np.arange(1, COMPARATORS)
    for name in samples:
        trips = trim_trips(os.path.join(folder, name, "command.log"))
        before.plot(codes, dnl_lsb(trips["untrimmed"]), marker="o", markersize=3, linewidth=0.8)
        after.plot(codes, dnl_lsb(trips["trimmed"]), marker="o", markersize=3, linewidth=0.8)
    for axes, title, limit in ((before, "before trim", 0.35), (after, "after trim", 0.2)):
        axes.axhline(limit, color="r", linewidth=0.8)
        axes.axhline(-limit, color="r", linewidth=0.8)
        axes.set_title(f"DNL {title}, {len(samples)} samples, tt")
        axes.set_xlabel("inner code")
        axes.set_xticks(codes)
    before.set_ylabel("DNL (LSB)")
    save(figure, os.path.join(out, "dnl_trim.png"))


TEMPERATURES_C = {"tt": 27.0, "ss_cold": -20.0, "ss_hot": 85.0, "ff_cold": -20.0}
# prime cycle counts of a 1,024-sample record, from 8 to 97 MHz
SWEEP_CYCLES = (41, 101, 151, 211, 251, 307, 353, 401, 449, 487, 499, 509)


def figures(path):
    text = open(path).read()
    values = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    return {name: float(value) for name, value in values.items() if re.fullmatch(r"[-+.\deE]+", value)}


def corner_parameters(path, corner):
    found = figures(path)
    try:
        return Parameters(
            buffer_gain=found["buffer_gain"], held_gain=found["held_gain"],
            held_offset_mv=found["held_offset_mv"], output_offset_mv=found["output_offset_mv"],
            trips_mv=tuple(found[f"output_trip_c{k}_mv"] for k in range(1, COMPARATORS + 1)),
            f_th_hz=found["f_th_mhz"] * 1e6, f_buf_hz=found["f_buf_mhz"] * 1e6,
            sample_delay_s=found["sample_delay_ps"] * 1e-12, decision_delay_s=found["decision_delay_ps"] * 1e-12,
            memory=found["memory_ppm"] * 1e-6, c_hold_f=found["c_hold_ff"] * 1e-15,
            temperature_k=TEMPERATURES_C[corner] + 273.15, sigma_t_s=found["sigma_t_fs"] * 1e-15)
    except KeyError as error:
        raise SystemExit(f"{path}: {error.args[0]} missing")


def model_sndr(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in TEMPERATURES_C:
        parameters = corner_parameters(os.path.join(spec, "model", corner, "command.log"), corner)
        frequencies, sndr = [], []
        for cycles in SWEEP_CYCLES:
            source = Sine(FULL_SCALE_MV, cycles * SAMPLE_RATE / RECORD_SAMPLES)
            frequencies.append(source.frequency_hz / 1e6)
            sndr.append(model_sndr_db(parameters, source=source, cycles=cycles))
        axes.plot(frequencies, sndr, marker="o", markersize=3, linewidth=0.8, label=f"model, {corner}")
    transistor = figures(os.path.join(spec, "sine64", "tt", "post.log"))["sndr_tran_db"]
    axes.plot([31 / 64 * SAMPLE_RATE / 1e6], [transistor], "k*", markersize=9, label="transistors, tt")
    axes.axhline(17.5, color="r", linewidth=0.8)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("SNDR at 200 MS/s, full scale")
    axes.legend(fontsize=7)
    save(figure, os.path.join(out, "sndr_frequency.png"))


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python doc/plots.py RUN_FOLDER OUT_FOLDER")
    spec = os.path.join(sys.argv[1], "spec")
    os.makedirs(sys.argv[2], exist_ok=True)
    ramp_transfer(spec, sys.argv[2])
    dnl_samples(spec, sys.argv[2])
    model_sndr(spec, sys.argv[2])


if __name__ == "__main__":
    main()
