"""Block simulations that give the model its parameters at one corner."""

import os
import re
import resource
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np

from model.blocks import (PERIOD, STEP_LEVELS_V, figures_from_log, hold_capacitance_f, memory_fraction,
                          ramp_trips, step_figures)
from model.converter import Parameters
from model.measure import COMPARATORS, MeasurementError
from model.trim import DEFAULT_CODE, choose_codes
from model.waveform import load_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "lestrel.limits.toml")
CELSIUS = 273.15

# The ramp runs from -420 to +420 mV and back at 8 mV/ns, covering every trip with 50 mV to
# spare at the outer ones. With a 1 ns step it gives the same trips as 4 mV/ns at 0.25 ns, to
# 0.014 mV (tt).
RAMP_V = 0.42
RAMP_EDGE = 10e-9
RAMP_TIME = 105e-9
RAMP_STEP = 1e-9
# The step transient runs at a 50 ps largest step with time points forced every 10 ps from 0.4
# to 1.0 ns after each falling clock edge, where the switch gate falls at every corner (0.55 to
# 0.83 ns). A plain 25 ps step left the held gain 0.6% low and a memory of -0.6% at ff_cold.
STEP_TIME = 50e-12
STEP_STOP = (len(STEP_LEVELS_V) + 0.8) * PERIOD
EDGE_WINDOW = (0.4e-9, 1.0e-9)
EDGE_POINT = 10e-12

SOURCES = """\
voffset diff 0 dc 0 ac 1
vcm cm 0 0.45
einp vinp_s cm diff 0 0.5
einn vinn_s cm diff 0 -0.5
rinp vinp_s vinp 500
rinn vinn_s vinn 500
vtransparent transparent_s 0 0
rtransparent transparent_s transparent 50
"""

PREAMPS = " ".join(f"v(xcore.xslice{k}.pre_p) v(xcore.xslice{k}.pre_n)" for k in range(1, COMPARATORS + 1))


def trim_sources(codes):
    """Each comparator's three trim pins at its code, CMOS levels behind 50 ohm."""
    lines = ["vtrim_high trim_high 0 {vdd}", "vtrim_low trim_low 0 0"]
    for index, code in enumerate(codes):
        for bit in range(3):
            pin = 3 * index + bit
            level = "trim_high" if (code >> bit) & 1 else "trim_low"
            lines.append(f"rtrim{pin} {level} trim{pin} 50")
    return "\n".join(lines) + "\n"


def deck_head(title, header, netlist, codes):
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f".include {ROOT}/cells/lestrel_core.spice\n.include {ROOT}/benches/converter_fixture.spice\n"
            + trim_sources(codes) + SOURCES)


def ramp_deck(header, netlist, codes, vdd, small_signal):
    """The T/H tracking and the latch clocks still, a slow ramp; with small_signal, AC and noise first."""
    rise = RAMP_EDGE + RAMP_TIME
    top = rise + RAMP_EDGE
    stop = top + RAMP_TIME
    ramp = (f"voffset diff 0 dc 0 ac 1 pwl(0 {-RAMP_V} {RAMP_EDGE:.4e} {-RAMP_V} {rise:.4e} {RAMP_V} "
            f"{top:.4e} {RAMP_V} {stop:.4e} {-RAMP_V})")
    lines = [
        deck_head("Lestrel model, trip points, tracking poles and noise with the T/H tracking", header, netlist, codes)
        .replace("voffset diff 0 dc 0 ac 1", ramp),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    if small_signal:
        # The operating point takes the clocks at their starting levels, clkp high, so the T/H
        # tracks and the preamps follow the buffer.
        lines += [
            "ac dec 40 1meg 20g",
            "let hold_db = db(v(xcore.holdp) - v(xcore.holdn)) - db(v(xcore.holdp)[0] - v(xcore.holdn)[0])",
            "let buffer_db = db(v(xcore.outp) - v(xcore.outn)) - db(v(xcore.holdp) - v(xcore.holdn))",
            "let buffer_db = buffer_db - buffer_db[0]",
            "meas ac f_th_found when hold_db=-3 fall=1",
            "meas ac f_buf_found when buffer_db=-3 fall=1",
            "echo \"f_th_hz = $&f_th_found\"",
            "echo \"f_buf_hz = $&f_buf_found\"",
            # sampled noise of the tracking hold nodes, then the switch gate's own noise
            "noise v(xcore.holdp, xcore.holdn) voffset dec 20 10k 30g",
            "noise v(xcore.xtrack.gate) voffset dec 20 10k 30g",
            "echo \"hold_noise_v = $&noise2.onoise_total\"",
            "echo \"gate_noise_v = $&noise4.onoise_total\"",
        ]
    # Each DC sweep point fell back to gmin stepping (about 1 s a point), so the trips come from
    # a transient ramp with the clocks held in the track phase.
    # A .save line leaves the noise runs with nothing to save, so the ramp's nodes are named here
    lines += [
        f"save v(diff) v(xcore.outp) v(xcore.outn) {PREAMPS}",
        f"alter @vclkp_source[pulse] = [ {vdd} {vdd} 0 1n 1n 1u 2u ]",
        "alter @vclkn_source[pulse] = [ 0 0 0 1n 1n 1u 2u ]",
        f"tran {RAMP_STEP:.4e} {stop:.4e} 0 {RAMP_STEP:.4e}",
        "let sweep = v(diff)",
        "let output = v(xcore.outp) - v(xcore.outn)",
    ]
    lines += [f"let preamp{k} = v(xcore.xslice{k}.pre_p) - v(xcore.xslice{k}.pre_n)" for k in range(1, COMPARATORS + 1)]
    lines.append("wrdata sweep.txt sweep output " + " ".join(f"preamp{k}" for k in range(1, COMPARATORS + 1)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_grid():
    """A source whose corners force time points around every sampling edge, loaded by 1 kohm."""
    points = ["0 0"]
    count = round((EDGE_WINDOW[1] - EDGE_WINDOW[0]) / EDGE_POINT) + 1
    for k in range(1, len(STEP_LEVELS_V) + 1):
        points += [f"{k * PERIOD + EDGE_WINDOW[0] + i * EDGE_POINT:.5e} {i % 2}m" for i in range(count)]
    rows = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "vgrid grid 0 pwl(" + "\n+ ".join(rows) + ")\nrgrid grid 0 1k\n"


def step_deck(header, netlist, codes):
    """Normal mode, one level a sample, each set at the start of its track phase."""
    points = ["0 0"]
    for k, (before, after) in enumerate(zip(STEP_LEVELS_V, STEP_LEVELS_V[1:]), start=2):
        if after != before:
            start = (k - 1) * PERIOD + PERIOD / 2
            points.append(f"{start:.4e} {before} {start + 100e-12:.4e} {after}")
    lines = [
        deck_head("Lestrel model, held levels after opposite full-scale samples", header, netlist, codes)
        .replace("voffset diff 0 dc 0 ac 1", "voffset diff 0 pwl(" + " ".join(points) + ")") + edge_grid(),
        ".save v(clkp) v(xcore.xtrack.gate) v(xcore.lclk) v(xcore.lclkb) v(diff)",
        ".save v(xcore.holdp) v(xcore.holdn) v(xcore.outp) v(xcore.outn)",
        ".options klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {STEP_STOP:.4e} 0 {STEP_TIME:.4e}",
        "let clkp = v(clkp)",
        "let gate = v(xcore.xtrack.gate)",
        "let lclk = v(xcore.lclk)",
        "let lclkb = v(xcore.lclkb)",
        "let source = v(diff)",
        "let hold = v(xcore.holdp) - v(xcore.holdn)",
        "let output = v(xcore.outp) - v(xcore.outn)",
        "wrdata step.txt clkp gate lclk lclkb source hold output",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if done.returncode != 0 or re.search(r"(?im)^\s*error", output):
        raise MeasurementError(f"ngspice failed on {name}.sp, see {log}")
    return output


def typical_corner(limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for corner in corners:
        if corner.get("name") == "tt":
            return corner
    raise MeasurementError(f"{limits} has no tt corner")


# pattern, replacement, how many lines it must change
TYPICAL_EDITS = (
    (r"parameters_fet_\w+\.spice", "parameters_fet_tt.spice", 1),
    (r"parameters_res_\w+\.spice", "parameters_res_nom.spice", 1),
    (r"parameters_cap_\w+\.spice", "parameters_cap_nom.spice", 1),
    (r"corners/(tt|ss|ff|sf|fs)(?=[./])", "corners/tt", 2),
    (r"rescap/res_[a-z]+__cap_[a-z]+", "rescap/res_typical__cap_typical", 2),
)


def typical_header(text, corner):
    """The kit's typical models with tt's supply and temperature, from another corner's header.

    The trim codes are chosen at typical, so a corner's run finds the typical trips first.
    Every edit must change exactly the lines it expects, or the header has a form we do not
    know and the bench stops.
    """
    for pattern, replacement, count in TYPICAL_EDITS:
        text, made = re.subn(pattern, replacement, text)
        if made != count:
            raise MeasurementError(f"cannot make a typical header: {pattern} matched {made} times, not {count}")
    text, made_temp = re.subn(r"(?m)^\.temp .*$", f".temp {corner['temp']}", text)
    text, made_vdd = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={corner['vdd']}", text)
    if made_temp != 1 or made_vdd != 1:
        raise MeasurementError("cannot make a typical header: no single .temp and .param vdd line")
    return text


def header_from_deck(path, destination):
    """The models part of a deck that signoff ran, up to its cells, written as a header file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(ends) != 1 or not any(line.lower().startswith(".temp") for line in lines[:ends[0]]):
        raise MeasurementError(f"{path} has no single models part ending in .include cells.spice")
    with open(destination, "w") as handle:
        handle.write("\n".join(lines[:ends[0]]) + "\n")
    return destination


def sweep(folder, name, header, netlist, codes, vdd, small_signal):
    log = run_ngspice(folder, name, ramp_deck(header, netlist, codes, vdd, small_signal))
    names = ["sweep", "output"] + [f"preamp{k}" for k in range(1, COMPARATORS + 1)]
    columns = load_wrdata(os.path.join(folder, "sweep.txt"), names)
    hold_trips, output_trips = ramp_trips(columns["sweep"], columns["output"],
                                           [columns[f"preamp{k}"] for k in range(1, COMPARATORS + 1)])
    return log, hold_trips, output_trips


def block_parameters(folder, header, netlist, vdd, temp_c, corner_name, untrimmed=False):
    """Every model parameter from the block simulations at this corner, with the figures behind them.

    Untrimmed, every comparator keeps the default code, as after reset.
    """
    default = [DEFAULT_CODE] * COMPARATORS

    # Trim codes: the trim procedure on the typical, mismatch-free trips with the default codes
    # in place. At tt the corner's own run gives them, and runs again only if the codes change.
    if untrimmed:
        typical_trips = None
        codes = default
        log, hold_trips, output_trips = sweep(folder, "model_sweep", header, netlist, codes, vdd, small_signal=True)
    elif corner_name == "tt":
        log, hold_trips, output_trips = sweep(folder, "model_sweep", header, netlist, default, vdd, small_signal=True)
        typical_trips = hold_trips
        codes = choose_codes(typical_trips)
        if codes != default:
            log, hold_trips, output_trips = sweep(folder, "model_sweep", header, netlist, codes, vdd, small_signal=True)
    else:
        typical = typical_corner()
        with open(header) as handle:
            typical_text = typical_header(handle.read(), typical)
        typical_path = os.path.join(folder, "typical_header.spice")
        with open(typical_path, "w") as handle:
            handle.write(typical_text)
        _, typical_trips, _ = sweep(folder, "model_typical", typical_path, netlist, default, float(typical["vdd"]),
                                    small_signal=False)
        codes = choose_codes(typical_trips)
        log, hold_trips, output_trips = sweep(folder, "model_sweep", header, netlist, codes, vdd, small_signal=True)
    small = figures_from_log(log, ["f_th_hz", "f_buf_hz", "hold_noise_v", "gate_noise_v"])

    run_ngspice(folder, "model_step", step_deck(header, netlist, codes))
    record = load_wrdata(os.path.join(folder, "step.txt"), ["clkp", "gate", "lclk", "lclkb", "source", "hold", "output"])
    step = step_figures(record, vdd)
    if not EDGE_WINDOW[0] + 0.1e-9 <= step["sample_delay_s"] <= EDGE_WINDOW[1] - 0.1e-9:
        raise MeasurementError(f"the switch gate falls {step['sample_delay_s'] * 1e12:.0f} ps after the clock, "
                               "too near the edge of the fine-step window")

    temperature_k = temp_c + CELSIUS
    parameters = Parameters(
        buffer_gain=step["buffer_gain"],
        held_gain=step["held_gain"],
        held_offset_mv=step["held_offset_mv"],
        output_offset_mv=step["output_offset_mv"],
        trips_mv=tuple(output_trips),
        f_th_hz=small["f_th_hz"],
        f_buf_hz=small["f_buf_hz"],
        sample_delay_s=step["sample_delay_s"],
        decision_delay_s=step["decision_delay_s"],
        memory=memory_fraction(step),
        c_hold_f=hold_capacitance_f(small["hold_noise_v"], temperature_k),
        temperature_k=temperature_k,
        # an estimate: the gate's noise at rest over its falling slope
        sigma_t_s=small["gate_noise_v"] / step["gate_slope_v_per_s"],
    )
    details = {"codes": codes, "hold_trips_mv": hold_trips, "typical_trips_mv": typical_trips,
               "hold_noise_v": small["hold_noise_v"], "gate_noise_v": small["gate_noise_v"]} | step
    return parameters, details


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def environment():
    try:
        return {
            "folder": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp_c": float(os.environ["SIGNOFF_TEMP"]),
            "corner": os.environ["SIGNOFF_CORNER"],
        }
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} is not set: run this bench through signoff") from error
    except ValueError as error:
        raise MeasurementError(f"a corner setting is not a number: {error}") from error


def print_parameters(parameters, details):
    print(f"buffer_gain = {parameters.buffer_gain:.5f}")
    print(f"held_gain = {parameters.held_gain:.5f}")
    print(f"held_offset_mv = {parameters.held_offset_mv:.3f}")
    print(f"output_offset_mv = {parameters.output_offset_mv:.3f}")
    print(f"f_th_mhz = {parameters.f_th_hz / 1e6:.1f}")
    print(f"f_buf_mhz = {parameters.f_buf_hz / 1e6:.1f}")
    print(f"sample_delay_ps = {parameters.sample_delay_s * 1e12:.1f}")
    print(f"decision_delay_ps = {parameters.decision_delay_s * 1e12:.1f}")
    print(f"settling_residual_ppm = {1e6 * np.exp(-2 * np.pi * parameters.f_buf_hz * parameters.decision_delay_s):.4g}")
    print(f"memory_ppm = {1e6 * parameters.memory:.1f}")
    print(f"memory_falling_ppm = {1e6 * details['memory_falling']:.1f}")
    print(f"memory_rising_ppm = {1e6 * details['memory_rising']:.1f}")
    print(f"c_hold_ff = {parameters.c_hold_f * 1e15:.1f}")
    print(f"hold_noise_mv = {details['hold_noise_v'] * 1e3:.4f}")
    print(f"gate_noise_mv = {details['gate_noise_v'] * 1e3:.4f}")
    print(f"gate_slope_v_per_ns = {details['gate_slope_v_per_s'] / 1e9:.2f}")
    print(f"sigma_t_fs = {parameters.sigma_t_s * 1e15:.2f}")
    for k in range(COMPARATORS):
        print(f"held_code_c{k + 1} = {details['codes'][k]}")
        print(f"trip_c{k + 1}_mv = {details['hold_trips_mv'][k]:.3f}")
        print(f"output_trip_c{k + 1}_mv = {parameters.trips_mv[k]:.3f}")
