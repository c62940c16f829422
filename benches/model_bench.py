"""Model bench: the block simulations at this corner, then the model's SNDR near Nyquist."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from converter import fixture_gain_ref
from model_blocks import block_parameters, child_cpu_seconds, environment, print_parameters
from model.converter import RECORD_CYCLES, RECORD_SAMPLES, ideal_gain_sndr_db, model_sndr_db
from model.measure import MeasurementError


def main():
    setting = environment()
    parameters, details = block_parameters(setting["folder"], setting["header"], setting["netlist"],
                                           setting["vdd"], setting["temp_c"], setting["corner"])
    gain_ratio = parameters.buffer_gain * parameters.held_gain / fixture_gain_ref()

    print(f"sndr_db = {model_sndr_db(parameters):.3f}")
    print(f"gain_ratio = {gain_ratio:.4f}")
    print(f"sndr_ideal_gain_db = {ideal_gain_sndr_db(gain_ratio):.3f}")
    print(f"record_samples = {RECORD_SAMPLES}")
    print(f"record_cycles = {RECORD_CYCLES}")
    print_parameters(parameters, details)
    print(f"cpu_seconds = {child_cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
