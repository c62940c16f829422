"""Reading ngspice wrdata records and sampling logic levels from them."""

import numpy as np

from model.measure import MeasurementError


def load_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasurementError(f"{path}: a line that is not numbers ({error})") from error
    if not header or rows.size == 0:
        raise MeasurementError(f"{path} holds no data")
    if rows.shape[1] != len(header):
        raise MeasurementError(f"{path}: {rows.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: a value that is not a finite number")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in ["time"] + list(names) if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    time = columns["time"]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return columns


def crossings(time, value, level, rising):
    """Times where value crosses level, rising or falling, by linear interpolation."""
    above = value > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasurementError("a sampling time lies outside the record")
    return np.interp(at, time, value)


def logic_levels(volts, vdd, margin=0.2):
    """0 or 1 from sampled voltages; anything between margin*vdd and (1 - margin)*vdd is an error."""
    volts = np.asarray(volts, dtype=float)
    high = volts >= (1.0 - margin) * vdd
    low = volts <= margin * vdd
    if not np.all(high | low):
        bad = volts[~(high | low)]
        raise MeasurementError(f"{bad.size} logic samples are neither 0 nor 1 (first {bad[0]:.3f} V)")
    return high.astype(int)


def undefined_levels(volts, vdd, margin=0.2):
    """How many sampled logic voltages lie between margin*vdd and (1 - margin)*vdd."""
    volts = np.asarray(volts, dtype=float)
    if volts.size == 0 or not np.all(np.isfinite(volts)):
        raise MeasurementError("logic samples must be a non-empty set of finite voltages")
    return int(np.sum((volts > margin * vdd) & (volts < (1.0 - margin) * vdd)))


def sampled_codes(record, vdd, flush_clocks, latency_clocks):
    """Sampling instants after reset and the code that each one gave.

    The instants are the falling edges of clkp from flush_clocks after the reset release on; each
    code is read latency_clocks later from code0..code2. Edges whose code lies past the end of the
    record are dropped.
    """
    time = record["time"]
    edges = crossings(time, record["clkp"], vdd / 2, rising=False)
    release = crossings(time, record["rstn"], vdd / 2, rising=True)
    if edges.size < 3:
        raise MeasurementError("fewer than three clock edges in the record")
    if release.size != 1:
        raise MeasurementError(f"expected one reset release, found {release.size}")
    period = float(np.median(np.diff(edges)))
    edges = edges[(edges >= release[0] + flush_clocks * period) & (edges + latency_clocks * period <= time[-1])]
    if edges.size == 0:
        raise MeasurementError("no sample after the reset flush")
    read = edges + latency_clocks * period
    bits = [logic_levels(sample(time, record[f"code{bit}"], read), vdd) for bit in range(3)]
    return edges, bits[0] + 2 * bits[1] + 4 * bits[2]
