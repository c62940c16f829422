"""Post-processing of the sine64 bench: SNDR of the 64 codes."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np

from model.measure import MeasurementError, ideal_code, sndr_db
from model.waveform import crossings, load_wrdata, logic_levels, sample

SAMPLES = 64
CYCLES = 31
LATENCY_CLOCKS = 3.0
FLUSH_CLOCKS = 4


def sine_figures(record, vdd):
    time = record["time"]
    edges = crossings(time, record["clkp"], vdd / 2, rising=False)
    release = crossings(time, record["rstn"], vdd / 2, rising=True)
    if release.size != 1:
        raise MeasurementError(f"expected one reset release, found {release.size}")
    if edges.size < 3:
        raise MeasurementError("fewer than three clock edges in the record")
    period = float(np.median(np.diff(edges)))
    edges = edges[edges >= release[0] + FLUSH_CLOCKS * period][:SAMPLES]
    if edges.size != SAMPLES or edges[-1] + LATENCY_CLOCKS * period > time[-1]:
        raise MeasurementError(f"the record holds fewer than {SAMPLES} judged samples")
    read = edges + LATENCY_CLOCKS * period
    bits = [logic_levels(sample(time, record[f"code{bit}"], read), vdd) for bit in range(3)]
    codes = bits[0] + 2 * bits[1] + 4 * bits[2]
    # an ideal quantizer sampling the source at the clock edges, a reference for the 64-sample record
    ideal = ideal_code(1e3 * sample(time, record["vdiff"], edges))
    return {
        "sndr_tran_db": sndr_db(codes, CYCLES),
        "sndr_ideal_db": sndr_db(ideal, CYCLES),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = load_wrdata(os.path.join(folder, "sine64.txt"), ["clkp", "rstn", "vdiff", "code0", "code1", "code2"])
    for name, value in sine_figures(record, vdd).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"sine_codes: {error}", file=sys.stderr)
        sys.exit(1)
