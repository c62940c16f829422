"""Post-processing of the sine64 bench: SNDR of the 64 codes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from model.converter import convert, fit_sine
from model.measure import MeasurementError, ideal_code, sndr_db
from model.waveform import load_wrdata, sample, sampled_codes
from model_blocks import block_parameters, header_from_deck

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


def model_figures(record, vdd, tran_db, folder, netlist, temp_c, corner):
    """The model, with its block simulations run at this corner, on the same 64 sampling instants."""
    header = header_from_deck(os.path.join(folder, "run.sp"), os.path.join(folder, "model_header.spice"))
    parameters, _ = block_parameters(folder, header, netlist, vdd, temp_c, corner, untrimmed=True)
    edges, _ = sampled_codes(record, vdd, FLUSH_CLOCKS, LATENCY_CLOCKS)
    edges = edges[:SAMPLES]
    period = float(np.median(np.diff(edges)))
    source = fit_sine(record["time"], 1e3 * record["vdiff"], CYCLES / (SAMPLES * period))
    model_db = sndr_db(convert(parameters, source, edges), CYCLES)
    return {"sndr_model_db": model_db, "sndr_gap_db": abs(model_db - tran_db)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = load_wrdata(os.path.join(folder, "sine64.txt"), ["clkp", "rstn", "vdiff", "code0", "code1", "code2"])
    figures = sine_figures(record, vdd)
    figures |= model_figures(record, vdd, figures["sndr_tran_db"], folder, os.environ["SIGNOFF_NETLIST"],
                             float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"])
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"sine_codes: {error}", file=sys.stderr)
        sys.exit(1)
