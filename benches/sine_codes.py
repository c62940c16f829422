"""Post-processing of the sine64 bench: SNDR of the 64 codes."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.measure import MeasurementError, ideal_code, sndr_db
from model.waveform import load_wrdata, sample, sampled_codes

SAMPLES = 64
CYCLES = 31
# read half a clock after the falling edge that registers code, 3 clocks after sampling
LATENCY_CLOCKS = 3.5
FLUSH_CLOCKS = 4


def sine_figures(record, vdd):
    edges, codes = sampled_codes(record, vdd, FLUSH_CLOCKS, LATENCY_CLOCKS)
    if edges.size < SAMPLES:
        raise MeasurementError(f"the record holds {edges.size} samples, not {SAMPLES}")
    edges, codes = edges[:SAMPLES], codes[:SAMPLES]
    # an ideal quantizer sampling the source at the clock edges, a reference for the 64-sample record
    ideal = ideal_code(1e3 * sample(record["time"], record["vdiff"], edges))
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
