"""Post-processing of the ramp bench: codes against the ideal quantizer."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.measure import MeasurementError, code_errors, codes_seen, judged_per_code
from model.waveform import load_wrdata, sample, sampled_codes

# code[2:0] is registered on the falling edge 3 clocks after the sampling edge; we read it
# half a clock later, away from both of its edges
LATENCY_CLOCKS = 3.5
# clocks after reset release before the first judged sample (capture and code pipeline)
FLUSH_CLOCKS = 4
INNER_MARGIN_MV = 25.0
LOCKED_MARGIN_MV = 50.0


def ramp_figures(record, vdd):
    edges, codes = sampled_codes(record, vdd, FLUSH_CLOCKS, LATENCY_CLOCKS)
    vin_mv = 1e3 * sample(record["time"], record["vdiff"], edges)
    return {
        "samples": edges.size,
        "codes_seen": codes_seen(codes),
        "code_errors": code_errors(vin_mv, codes, LOCKED_MARGIN_MV),
        "code_errors_inner": code_errors(vin_mv, codes, INNER_MARGIN_MV),
        "judged_min_per_code": int(judged_per_code(vin_mv, INNER_MARGIN_MV).min()),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["clkp", "rstn", "vdiff", "code0", "code1", "code2"]
    record = load_wrdata(os.path.join(folder, "ramp.txt"), names)
    for name, value in ramp_figures(record, vdd).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"ramp_codes: {error}", file=sys.stderr)
        sys.exit(1)
