"""Merge an extracted netlist's fingers back into the schematic's devices.

    reduce_extracted.py EXTRACTED SCHEMATIC OUTPUT
"""

import re
import sys

TRANSISTOR = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$",
                        re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
# Magic writes sizes on a 5 nm grid, so equal widths agree far better than this
WIDTH_TOLERANCE = 1e-3


class NetlistError(ValueError):
    """An extracted netlist that cannot be reduced against its schematic."""


def _parameters(text, line, required):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise NetlistError(f"not a parameter: {item!r} in {line!r}")
        name, value = item.split("=", 1)
        try:
            values[name.lower()] = float(value)
        except ValueError as error:
            raise NetlistError(f"parameter {name} is not a number in {line!r}") from error
    for name in required:
        if name not in values:
            raise NetlistError(f"transistor without {name}: {line!r}")
    values.setdefault("nf", 1.0)
    if values["nf"] < 1 or values["nf"] != round(values["nf"]):
        raise NetlistError(f"nf is not a whole number of fingers in {line!r}")
    if values.get("m", 1.0) != 1.0:
        raise NetlistError(f"a multiplier other than 1 in {line!r}")
    return values


def _joined(lines):
    """Lines with their + continuations joined, and the subcircuit each lies in."""
    joined = []
    for line in lines:
        text = line.rstrip("\n")
        if text.startswith("+") and joined:
            joined[-1] = joined[-1] + " " + text[1:].strip()
        else:
            joined.append(text)
    subcircuit = None
    for text in joined:
        words = text.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"a subcircuit without a name: {text!r}")
            subcircuit = words[1].lower()
        yield text, subcircuit
        if words and words[0].lower() == ".ends":
            subcircuit = None


def _transistor(text, required):
    match = TRANSISTOR.match(text.strip())
    if not match:
        if text.strip().lower().startswith("x") and "fet" in text:
            raise NetlistError(f"a transistor line that cannot be read: {text.strip()!r}")
        return None
    name, drain, gate, source, bulk, model, rest = match.groups()
    values = _parameters(rest, text.strip(), required)
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model.lower(), "values": values}


def _group(subcircuit, device):
    channel = tuple(sorted((device["drain"], device["source"])))
    return (subcircuit, device["model"], device["gate"], device["bulk"], channel, round(device["values"]["l"], 4))


def read_schematic(lines):
    """The schematic's transistors, grouped by subcircuit, model, gate, bulk, channel nets and length."""
    groups = {}
    names = set()
    for text, subcircuit in _joined(lines):
        device = _transistor(text, ("w", "l"))
        if device is None:
            continue
        if subcircuit is None:
            raise NetlistError(f"a schematic transistor outside any subcircuit: {text.strip()!r}")
        if (subcircuit, device["name"].lower()) in names:
            raise NetlistError(f"schematic instance {device['name']} appears twice in {subcircuit}")
        names.add((subcircuit, device["name"].lower()))
        groups.setdefault(_group(subcircuit, device), []).append(device)
    if not groups:
        raise NetlistError("the schematic holds no transistor")
    return groups


def _fingers(device):
    """One entry a finger, oriented with the lower-named channel net as drain."""
    values = dict(device["values"])
    count = int(round(values["nf"]))
    if device["drain"] > device["source"]:
        values["ad"], values["as"] = values["as"], values["ad"]
        values["pd"], values["ps"] = values["ps"], values["pd"]
    return [{name: values[name] / count for name in SUMMED} for _ in range(count)]


def _finger_key(finger):
    return tuple(round(finger[name], 6) for name in SUMMED)


def split_group(key, fingers, devices):
    """The schematic's devices of one group, each as one finger with its fingers' mean sizes.

    Every device takes nf fingers of its own finger width w/nf, the widest devices first and
    otherwise in the schematic's order; the fingers are taken in the order of their sizes, so the
    result does not depend on the order in which the extractor listed them.
    """
    subcircuit, model, gate, bulk, channel, length = key
    where = f"{subcircuit}: {model} gate {gate} bulk {bulk} between {channel[0]} and {channel[1]}, l={length:g}"
    wanted = sum(int(round(device["values"]["nf"])) for device in devices)
    if len(fingers) != wanted:
        names = " ".join(device["name"] for device in devices)
        raise NetlistError(f"{where}: {len(fingers)} extracted fingers against {wanted} in the schematic ({names})")
    remaining = sorted(fingers, key=_finger_key)
    order = sorted(enumerate(devices), key=lambda item: (-item[1]["values"]["w"] / item[1]["values"]["nf"], item[0]))
    merged = []
    for _, device in order:
        count = int(round(device["values"]["nf"]))
        width = device["values"]["w"] / count
        taken = [finger for finger in remaining if abs(finger["w"] - width) <= WIDTH_TOLERANCE * width]
        if len(taken) < count:
            raise NetlistError(f"{where}: {device['name']} needs {count} fingers of w={width:g}, "
                               f"the extraction has {len(taken)} left")
        taken = taken[:count]
        for finger in taken:
            remaining.remove(finger)
        mean = {name: sum(finger[name] for finger in taken) / count for name in SUMMED}
        drain, source = device["drain"], device["source"]
        if drain != channel[0]:
            mean["ad"], mean["as"] = mean["as"], mean["ad"]
            mean["pd"], mean["ps"] = mean["ps"], mean["pd"]
        merged.append(dict(mean, name=device["name"], drain=drain, gate=gate, source=source, bulk=bulk,
                           model=model, l=length, fingers=count))
    return merged


def _dummy(device):
    """A layout dummy: drain, gate and source on one net (a tied-off end device), whatever its body."""
    return len({device["drain"], device["gate"], device["source"]}) == 1


def _device_line(device):
    """One finger, m times.

    A device written as w = total, nf = fingers simulates differently from its fingers: the kit's
    corner terms scale with the instance's w, and BSIM4 gives every instance one body-resistor
    network whatever its nf. Written as m copies of one finger it keeps both as Magic's fingers
    have them, and mult = m gives its mismatch draw the area of the whole device, as in the
    schematic.
    """
    sizes = " ".join(f"{name}={device[name]:.6g}" for name in ("ad", "pd", "as", "ps", "w"))
    line = (f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
            f"{device['model']} {sizes} l={device['l']:g} nf=1")
    if device["fingers"] > 1:
        line += f" m={device['fingers']} mult={device['fingers']}"
    return line


def reduce_lines(lines, schematic_lines):
    """The extracted netlist's lines with its fingers merged into the schematic's devices.

    Each group of merged devices takes the place of its first finger, in the schematic's order.
    """
    schematic = read_schematic(schematic_lines)
    output = []
    fingers = {}
    for text, subcircuit in _joined(lines):
        device = _transistor(text, SUMMED + ("l",))
        if device is None:
            output.append(text)
            continue
        if subcircuit is None:
            raise NetlistError(f"an extracted transistor outside any subcircuit: {text.strip()!r}")
        if _dummy(device):
            output.append(text.strip())
            continue
        key = _group(subcircuit, device)
        if key not in schematic:
            raise NetlistError(f"{device['name']} in {subcircuit} joins nets on which the schematic has no "
                               f"{device['model']} of l={key[5]:g}: {text.strip()!r}")
        if key not in fingers:
            fingers[key] = []
            output.append(key)
        fingers[key].extend(_fingers(device))

    subcircuits = {key[0] for key in fingers}
    missing = [device["name"] for key, devices in schematic.items()
               if key[0] in subcircuits and key not in fingers for device in devices]
    if missing:
        raise NetlistError(f"schematic devices with no extracted finger: {' '.join(missing)}")

    names = {text.split()[0].lower() for text in output if isinstance(text, str) and text.split()}
    text = []
    for item in output:
        if isinstance(item, str):
            text.append(item)
            continue
        for device in split_group(item, fingers[item], schematic[item]):
            if device["name"].lower() in names:
                raise NetlistError(f"{device['name']} is also the name of an extracted element")
            text.append(_device_line(device))
    return text


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, schematic_path, target = arguments
    try:
        with open(source) as handle:
            lines = handle.readlines()
        with open(schematic_path) as handle:
            schematic_lines = handle.readlines()
    except OSError as error:
        print(f"reduce_extracted: {error}", file=sys.stderr)
        return 1
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"reduce_extracted: {source} holds no subcircuit", file=sys.stderr)
        return 1
    try:
        reduced = reduce_lines(lines, schematic_lines)
    except NetlistError as error:
        print(f"reduce_extracted: {source}: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if TRANSISTOR.match(line.strip()))
    after = sum(1 for line in reduced if TRANSISTOR.match(line.strip()))
    header = (f"* Generated by layout/reduce_extracted.py from {source} and {schematic_path}: "
              f"{before} fingers merged into {after} devices")
    with open(target, "w") as handle:
        handle.write("\n".join([header] + reduced) + "\n")
    print(f"reduce_extracted: {before} transistors into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
