#!/usr/bin/env python3
import argparse
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistFault(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistFault(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


# READING

def logical_lines(path):
    try:
        with open(path) as handle:
            physical = handle.read().splitlines()
    except OSError as error:
        raise NetlistFault(f"{path}: cannot be read ({error.strerror or error})")

    lines = []
    for number, line in enumerate(physical, start=1):
        if line.startswith("+"):
            if not lines:
                raise NetlistFault(f"{path}: line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.split(";")[0].rstrip()))
    return lines


def transistor(number, line, path):
    words = line.split()
    if len(words) < 6 or words[0][:1] not in "xX" or words[5].lower() not in MOS_MODELS:
        return None
    where = f"{path}: line {number}"
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistFault(f"{where}: {word!r} is not a key=value parameter")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistFault(f"{where}: the transistor has no {key}")
    fingers = value(parameters.pop("ng", "1"), where)
    if fingers != int(fingers) or fingers < 1:
        raise NetlistFault(f"{where}: ng={fingers:g} is not a whole number of fingers")
    if "m" in parameters and value(parameters.pop("m"), where) != 1:
        raise NetlistFault(f"{where}: m is not 1, which this merge does not take")
    fingers = int(fingers)
    width = value(parameters.pop("w"), where)
    length = value(parameters.pop("l"), where)
    areas = {key: value(parameters.pop(key, "0"), where) for key in AREAS}
    return {"name": words[0], "drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4],
            "model": words[5].lower(), "fingers": fingers, "finger_width": width / fingers, "length": length,
            "areas": areas, "rest": parameters}


def transistors(path):
    found, kept = [], []
    for number, line in logical_lines(path):
        device = transistor(number, line, path)
        if device is None:
            kept.append(line)
        else:
            found.append(device)
            kept.append(device)
    if not found:
        raise NetlistFault(f"{path}: no transistor found")
    return found, kept


# MERGING

def key(device):
    # Lengths are rounded to 0.1 nm, so that 0.13u and 1.3e-07 meet.
    return (device["model"], round(device["length"] * 1e10), device["gate"], device["bulk"],
            frozenset((device["drain"], device["source"])))


def width(device):
    return device["finger_width"] * device["fingers"]


def merge(extracted, schematic):
    fingers = {}
    for device in extracted:
        fingers.setdefault(key(device), []).append(device)
    instances = {}
    for device in schematic:
        instances.setdefault(key(device), []).append(device)

    merged, dummies = [], 0
    for group, members in fingers.items():
        total = sum(width(device) for device in members)
        owners = instances.get(group)
        if owners is None:
            # No schematic device has these nets: a dummy, kept as one device.
            owners = [dict(members[0], name=f"Xdummy{dummies}", fingers=1, finger_width=total)]
            dummies += 1
        elif abs(sum(width(owner) for owner in owners) - total) > 0.01 * total:
            first = members[0]
            raise NetlistFault(f"{total * 1e6:.4g} um of extracted {first['model']} on {first['drain']} "
                               f"{first['gate']} {first['source']} against "
                               f"{sum(width(owner) for owner in owners) * 1e6:.4g} um in the schematic")

        queue = [dict(device, fingers=1) for device in members for _ in range(device["fingers"])]
        for owner in owners:
            share, drawn = [], 0.0
            while queue and drawn < width(owner) * 0.999:
                share.append(queue.pop(0))
                drawn += share[-1]["finger_width"]
            by_width = {}
            for finger in share:
                by_width.setdefault(round(finger["finger_width"] * 1e10), []).append(finger)
            for index, same in enumerate(by_width.values()):
                totals = dict.fromkeys(AREAS, 0.0)
                for finger in same:
                    # A finger drawn the other way round brings its drain area to the owner's source.
                    swapped = finger["drain"] != owner["drain"]
                    for area in AREAS:
                        totals[area] += finger["areas"][SWAPPED[area] if swapped else area]
                name = owner["name"] if index == 0 else f"{owner['name']}_{index}"
                merged.append({**same[0], "name": name, "drain": owner["drain"], "source": owner["source"],
                               "copies": len(same), "areas": {area: totals[area] / len(same) for area in AREAS}})
    return merged


def written(device):
    parameters = [f"w={device['finger_width']:.6g}", f"l={device['length']:.6g}", f"m={device['copies']}"]
    parameters += [f"{area}={device['areas'][area]:.6g}" for area in AREAS]
    parameters += [f"{name}={text}" for name, text in device["rest"].items()]
    terminals = " ".join(device[name] for name in ("drain", "gate", "source", "bulk"))
    return f"{device['name']} {terminals} {device['model']} " + " ".join(parameters)


def merged_netlist(extracted_path, schematic_path):
    extracted, kept = transistors(extracted_path)
    schematic, _ = transistors(schematic_path)
    if not any(isinstance(line, str) and line.lower().startswith(".subckt") for line in kept):
        raise NetlistFault(f"{extracted_path}: no .subckt line")

    body = [written(device) for device in merge(extracted, schematic)]
    place = next(index for index, line in enumerate(kept) if not isinstance(line, str))
    output = [line for line in kept[:place]] + body + [line for line in kept[place:] if isinstance(line, str)]
    return output, len(extracted), len(body)


# SMALL COUPLINGS
# A coupling below the threshold becomes one capacitor of the same value from each of its nets to ground,
# so every net keeps its total capacitance. Long routes over the window's resistor array couple to hundreds
# of string nodes, and ngspice's sparse solver (the one that noise analysis needs) then fills the matrix
# and runs about 30 times slower.

RAILS = ("vdd", "vss")


def ground_small_couplings(lines, threshold, ground="vss"):
    output, grounded = [], 0
    for line in lines:
        words = line.split() if isinstance(line, str) else []
        if words and words[0][:1] in "cC" and len(words) >= 4 and not set(words[1:3]) & set(RAILS):
            capacitance = value(words[3], f"capacitor {words[0]}")
            if capacitance < threshold:
                output.append(f"{words[0]}_a {words[1]} {ground} {words[3]}")
                output.append(f"{words[0]}_b {words[2]} {ground} {words[3]}")
                grounded += 1
                continue
        output.append(line)
    return output, grounded


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Merge the transistor fingers of an extracted netlist into one multiplied device for each "
                    "schematic transistor, keeping every capacitor, resistor and other line as it is.")
    parser.add_argument("extracted", help="netlist written by the extraction, one device a finger")
    parser.add_argument("schematic", help="the cell's schematic netlist, which gives the devices to merge into")
    parser.add_argument("merged", help="netlist to write")
    parser.add_argument("--ground-below", metavar="CAPACITANCE",
                        help="move each coupling between two signal nets below this value (such as 0.1f) to ground")
    arguments = parser.parse_args(argv)
    try:
        output, fingers, devices = merged_netlist(arguments.extracted, arguments.schematic)
        grounded = None
        if arguments.ground_below is not None:
            threshold = value(arguments.ground_below, "--ground-below")
            if threshold <= 0:
                raise NetlistFault(f"--ground-below {arguments.ground_below} is not a positive capacitance")
            output, grounded = ground_small_couplings(output, threshold)
    except NetlistFault as fault:
        print(f"merge_fingers: {fault}", file=sys.stderr)
        return 1

    with open(arguments.merged, "w") as handle:
        handle.write(f"* written by scripts/merge_fingers.py from {arguments.extracted} and {arguments.schematic}, "
                     f"{fingers} extracted transistors merged into {devices}"
                     + (f", {grounded} couplings below {arguments.ground_below} grounded" if grounded is not None else "")
                     + "\n")
        handle.write("\n".join(output) + "\n")
    print(f"extracted_transistors = {fingers}")
    print(f"merged_transistors = {devices}")
    if grounded is not None:
        print(f"grounded_couplings = {grounded}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
