"""Trip memory: node readings at a search's trip, the stages that carry the history, and its depth."""

import json

import numpy as np

from model.measure import MeasurementError
from model.waveform import crossings

# Chain from the input to the latch, each stage's differential reading at the decision.
# The share of a trip shift carried by a stage is referred to the input through the gains
# measured in the same run.
STAGES = ("track_hold", "buffer", "reference", "preamp", "latch")
READINGS = ("hold", "buffer", "reference", "effective", "preamp", "master")


def slice_vectors(comparator):
    """Saved vectors of one slice: preamp, master latch, tail nodes, refp and the code-4 tree path."""
    inner = ("pre_p", "pre_n", "master_p", "master_n", "source_a", "source_b", "refp", "half1", "quad2", "fine4")
    return [f"xcore.xslice{comparator}.{node}" for node in inner]


def refn_vector(comparator):
    """Slice k takes refn from main tap 8 - k."""
    return f"xcore.tap{8 - comparator}"


SHARED_VECTORS = ["xcore.holdp", "xcore.holdn", "xcore.outp", "xcore.outn"] + [f"xcore.tap{k}" for k in range(1, 8)]


def latch_edge(time, lclk, lclkb, sampled_s, period_s):
    """The master's regeneration edge after a sample: lclk crossing lclkb upwards within a period."""
    edges = crossings(np.asarray(time, dtype=float), np.asarray(lclk, dtype=float) - np.asarray(lclkb, dtype=float),
                      0.0, rising=True)
    edges = edges[(edges > sampled_s) & (edges < sampled_s + period_s)]
    if edges.size != 1:
        raise MeasurementError(f"{edges.size} latch edges in the period after the sample at {sampled_s:.4e} s")
    return float(edges[0])


def readings(values, comparator):
    """Differential readings in mV from one decision's node voltages (V, keyed by vector name)."""
    def node(name):
        try:
            value = float(values[name])
        except KeyError as error:
            raise MeasurementError(f"decision record without {name}") from error
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"garbled value for {name}: {values[name]!r}") from error
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number")
        return value

    inner = f"xcore.xslice{comparator}."
    hold = node("xcore.holdp") - node("xcore.holdn")
    buffer = node("xcore.outp") - node("xcore.outn")
    reference = node(inner + "refp") - node(refn_vector(comparator))
    return {
        "hold": 1e3 * hold,
        "buffer": 1e3 * buffer,
        "reference": 1e3 * reference,
        "effective": 1e3 * (buffer - reference),
        "preamp": 1e3 * (node(inner + "pre_p") - node(inner + "pre_n")),
        "master": 1e3 * (node(inner + "master_p") - node(inner + "master_n")),
    }


def at_trip(records, trip_mv, resolution_mv):
    """Readings at a trip: the mean of the two decisions of the final bracket.

    records are one search's decisions, each a dict with level_mv, above and readings. The final
    bracket is the highest level decided below the trip and the lowest decided above it, and
    both must lie within one resolution of the trip.
    """
    below = [record for record in records if not record["above"] and record["level_mv"] <= trip_mv]
    above = [record for record in records if record["above"] and record["level_mv"] >= trip_mv]
    if not below or not above:
        raise MeasurementError(f"no decision on both sides of the trip at {trip_mv:.3f} mV")
    low = max(below, key=lambda record: record["level_mv"])
    high = min(above, key=lambda record: record["level_mv"])
    if trip_mv - low["level_mv"] > resolution_mv or high["level_mv"] - trip_mv > resolution_mv:
        raise MeasurementError(f"the decisions next to the trip at {trip_mv:.3f} mV lie more than {resolution_mv} mV away")
    result = {"level": 0.5 * (low["level_mv"] + high["level_mv"])}
    for name in READINGS:
        pair = np.array([low["readings"][name], high["readings"][name]], dtype=float)
        if not np.all(np.isfinite(pair)):
            raise MeasurementError(f"reading {name} next to the trip is not a finite number")
        result[name] = float(pair.mean())
    return result


def slope(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.size < 3 or y.shape != x.shape or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasurementError("a slope needs two matching columns of at least three finite values")
    if np.ptp(x) == 0:
        raise MeasurementError("a slope needs more than one x value")
    return float(np.polyfit(x, y, 1)[0])


def stage_gains(records):
    """Held gain H, buffer gain G and preamp gain A, fitted over a set of decisions."""
    column = {name: [record["readings"][name] for record in records] for name in READINGS}
    levels = [record["level_mv"] for record in records]
    gains = {
        "track_hold": slope(levels, column["hold"]),
        "buffer": slope(column["hold"], column["buffer"]),
        "preamp": slope(column["effective"], column["preamp"]),
    }
    for name, gain in gains.items():
        if not gain > 0:
            raise MeasurementError(f"{name} gain {gain:.3g} is not positive")
    return gains


def stage_shares(first, second, gains):
    """The difference of two trips (first minus second, mV) split into the stages that carry it.

    first and second are at_trip() results. A stage's share is how far its reading at the trip
    differs from what the stages before it pass on, referred to the input. The shares add up to
    the trip difference exactly.
    """
    held, buffer, preamp = gains["track_hold"], gains["buffer"], gains["preamp"]
    delta = {name: first[name] - second[name] for name in ("level",) + READINGS}
    front = held * buffer
    return {
        "trip": delta["level"],
        "track_hold": delta["level"] - delta["hold"] / held,
        "buffer": (delta["hold"] - delta["buffer"] / buffer) / held,
        "reference": delta["reference"] / front,
        "preamp": (delta["effective"] - delta["preamp"] / preamp) / front,
        "latch": delta["preamp"] / (preamp * front),
    }


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("worst of an empty or non-finite set")
    return float(values[np.argmax(np.abs(values))])


def memory_reach(differences_by_depth, threshold_mv):
    """How many samples back the previous level still moves the trip by more than threshold_mv.

    differences_by_depth maps a count of conditioning samples d (the level held d clocks before
    the decided sample) to the order difference of the trips. With d conditioning samples the
    last other level lies d + 1 samples back. Returns (reach, beyond): the largest d + 1 whose
    difference exceeds the threshold (0 when none does), and whether the deepest case studied
    still exceeds it.
    """
    if not differences_by_depth:
        raise MeasurementError("no depths to judge")
    depths = sorted(differences_by_depth)
    if depths != list(range(depths[0], depths[-1] + 1)) or depths[0] != 0:
        raise MeasurementError(f"depths {depths} are not 0, 1, 2, ...")
    values = [float(differences_by_depth[depth]) for depth in depths]
    if not np.all(np.isfinite(values)):
        raise MeasurementError("an order difference is not a finite number")
    over = [depth for depth, value in zip(depths, values) if abs(value) > threshold_mv]
    reach = max(over) + 1 if over else 0
    return reach, bool(over and max(over) == depths[-1])


def load_records(path):
    """A study run's decision records (JSON), checked for the fields the analysis reads."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read records {path}: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("searches"), list) or not data["searches"]:
        raise MeasurementError(f"{path} holds no searches")
    for search in data["searches"]:
        for key in ("order", "depth", "comparator", "trip_mv", "records"):
            if key not in search:
                raise MeasurementError(f"{path}: a search without {key}")
        for record in search["records"]:
            if "level_mv" not in record or "above" not in record or "readings" not in record:
                raise MeasurementError(f"{path}: a decision without level, side or readings")
    return data
