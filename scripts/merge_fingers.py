"""Merge the parallel fingers of a Magic extraction into multi-finger devices."""

import argparse
import re
import sys
from collections import OrderedDict

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")
TRANSISTOR = re.compile(r"^X\S+(\s+\S+){4}\s+\S*fet\S*\s")
PARAMETER = re.compile(r"(\w+)=(\S+)")
AREAS = ("ad", "as", "pd", "ps")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with its scale suffix (1.7274k), or None."""
    match = NUMBER.match(text)
    if not match:
        return None
    value, suffix = match.groups()
    return float(value) * (SCALES[suffix.lower()] if suffix else 1.0)


class NetlistError(Exception):
    pass


def parse_device(line):
    match = DEVICE.match(line)
    if not match:
        raise NetlistError(f"unreadable device line: {line}")
    name, drain, gate, source, body, model, rest = match.groups()
    parameters = dict(PARAMETER.findall(rest))
    for key in ("w", "l") + AREAS:
        if key not in parameters:
            raise NetlistError(f"device {name} has no {key}")
        value = spice_number(parameters[key])
        if value is None:
            raise NetlistError(f"device {name} has {key}={parameters[key]}, not a number")
        parameters[key] = value
    if "nf" in parameters or "m" in parameters:
        raise NetlistError(f"device {name} is already merged")
    return drain, gate, source, body, model, parameters


def merge(lines, fingers):
    """Device lines of equal model, finger width and length, on one gate and body and one
    pair of diffusion nets, become devices of up to FINGERS fingers. Areas and perimeters
    are summed per net, so each merged device keeps its drain's and source's own."""
    groups = OrderedDict()
    kept = []
    for line in lines:
        # resistors and capacitors pass as they are
        if not line.startswith("X") or not TRANSISTOR.match(line):
            if line.startswith("X") and "fet" in line:
                raise NetlistError(f"unreadable device line: {line}")
            kept.append(line)
            continue
        drain, gate, source, body, model, parameters = parse_device(line)
        nets = tuple(sorted((drain, source)))
        key = (nets, gate, body, model, parameters["w"], parameters["l"])
        groups.setdefault(key, []).append((drain, parameters))

    devices = []
    for (nets, gate, body, model, width, length), members in groups.items():
        # the orientation most fingers have names the merged device's drain
        drains = [drain for drain, _ in members]
        drain = max(nets, key=drains.count) if nets[0] != nets[1] else nets[0]
        source = nets[1] if drain == nets[0] else nets[0]
        for start in range(0, len(members), fingers):
            chunk = members[start:start + fingers]
            totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            for finger_drain, parameters in chunk:
                same = finger_drain == drain
                totals["ad"] += parameters["ad" if same else "as"]
                totals["as"] += parameters["as" if same else "ad"]
                totals["pd"] += parameters["pd" if same else "ps"]
                totals["ps"] += parameters["ps" if same else "pd"]
            count = len(chunk)
            devices.append(
                f"XM{len(devices)} {drain} {gate} {source} {body} {model} w={width * count:g} l={length:g} "
                f"nf={count} ad={totals['ad']:g} as={totals['as']:g} pd={totals['pd']:g} ps={totals['ps']:g}")

    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise NetlistError("the netlist must hold exactly one subcircuit")
    return kept[:ends[0]] + devices + kept[ends[0]:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("merged")
    parser.add_argument("--fingers", type=int, default=50)
    arguments = parser.parse_args()
    try:
        with open(arguments.extracted) as netlist:
            lines = netlist.read().splitlines()
        merged = merge(lines, arguments.fingers)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    devices = sum(line.startswith("X") for line in lines)
    merged_devices = sum(line.startswith("X") for line in merged)
    with open(arguments.merged, "w") as netlist:
        netlist.write(f"* Written by scripts/merge_fingers.py from {arguments.extracted}: {devices} devices merged into {merged_devices}\n")
        netlist.write("\n".join(merged) + "\n")
    print(f"{arguments.merged}: {devices} devices merged into {merged_devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
