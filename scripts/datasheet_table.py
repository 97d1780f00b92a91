"""Types the datasheet's table of electrical characteristics from a sign-off run's values."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "headroom.toml"
COLUMNS = ("row", "where", "value", "unit", "netlist")

# WHERE EACH BENCH'S FIGURES COME FROM
# The bench is the part of a row's figure before the dot. The CSV's netlist column says
# "schematic" even for benches that simulate extracted layouts, so it is not used. Every
# analog block is drawn, and the sign-off configuration takes each from its layout. Only the
# core's own blocks, which some block benches instantiate alone, stay schematics there.
EXTRACTED = "extracted layout"
SCHEMATIC_BLOCKS = {"dh_ea": "amplifier", "dh_buf": "buffer", "dh_cmp": "comparator", "dh_ilim": "limiter"}
SOURCES = {
    "search": EXTRACTED,
    "psrr": EXTRACTED,
    "loop": EXTRACTED,
    "load_step": EXTRACTED,
    "short": EXTRACTED,
    "battery": EXTRACTED,
    "logic_supply_off": EXTRACTED,
    "quiescent": EXTRACTED,
    "divider": EXTRACTED,
    "bias": "extracted, comparator as schematic",
    "startup": "extracted, comparator as schematic",
    "comparator": "extracted, comparator as schematic",
    "buffer": "extracted, buffer as schematic",
    "ea": "extracted, amplifier and buffer as schematic",
    "limiter": "extracted, limiter and buffer as schematic",
    "quiescent_split": "extracted, amplifier, buffer, comparator and limiter as schematic",
    "model": "model",
    "logic": "logic simulation",
    "flow": "OpenROAD flow",
}
DEFAULT_SOURCE = "schematic"

# Bench parameters that the where fields give, with the unit to print them in: name,
# scale from the bench's unit and unit (see the BENCH PARAMETERS in headroom.limits.toml).
PARAMETERS = {
    "vdd": ("battery", 1, "V"),
    "vddl": ("VDDL", 1, "V"),
    "iload": ("load", 1e3, "mA"),
    "ilow": ("low load", 1e3, "mA"),
    "ihigh": ("high load", 1e3, "mA"),
    "tedge": ("edge", 1e6, "us"),
    "cout": ("COUT", 1e6, "uF"),
    "drop": ("drop", 1, "V"),
    "ramp": ("battery ramp", 1e3, "ms"),
    "reference_at": ("VREF at", 1e3, "ms"),
    "reference_ramp": ("VREF's rise", 1e6, "us"),
    "release": ("RST_N released at", 1e3, "ms"),
    "idle": ("load before LOAD_REQ", 1e3, "mA"),
    "clock_stop_at": ("clock stopped at", 1e3, "ms"),
    "reset_pulse_at": ("RST_N pulse at", 1e3, "ms"),
    "run_length": ("run", 1e3, "ms"),
}


def fail(message):
    raise SystemExit(f"datasheet_table: {message}")


def number(value, digits=4, strip=False):
    """A value to `digits` significant figures (whole numbers from 10**digits up), with its
    trailing zeros unless strip is set, for settings and limits."""
    if value == 0:
        return "0"
    if abs(value) < 1e-3 or abs(value) >= 1e6:
        return f"{value:.{digits}g}"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{round(value, decimals):.{decimals}f}"
    if strip and "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text.strip("-0.") == "" else text


def read_config(config):
    """The [[spec]] rows of a configuration and its includes, in order, by name, and the
    names of the corners in order."""
    specs, corners = {}, []

    def read(path, seen):
        if not path.is_file():
            fail(f"no such configuration file: {path}")
        if path in seen:
            return
        seen.add(path)
        with path.open("rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                fail(f"{path}: {error}")
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(ROOT / include, seen)
        for spec in data.get("spec", []):
            if spec["name"] in specs:
                fail(f"{path}: row {spec['name']!r} is named twice")
            specs[spec["name"]] = spec
        corners.extend(corner["name"] for corner in data.get("corner", []))

    read(Path(config), set())
    return specs, corners


def read_values(path):
    """The runs of each row, in the CSV's order: {row: [(where, value, unit, file and line)]}."""
    path = Path(path)
    if not path.is_file():
        fail(f"no such values file: {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            fail(f"{path}: missing column(s) {', '.join(missing)} (header {reader.fieldnames})")
        runs = {}
        for line in reader:
            place = f"{path} line {reader.line_num}"
            if None in line.values() or None in line:
                fail(f"{place}: not {len(COLUMNS)} fields")
            try:
                value = float(line["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                fail(f"{place}: value {line['value']!r} of row {line['row']} is not a number")
            runs.setdefault(line["row"], []).append((line["where"], value, line["unit"], place))
    return runs


def parse_where(where, place):
    """'ff_hot cout=1e-06 vdd=5.0 sample 2' -> ('ff_hot', {'cout': 1e-06, 'vdd': 5.0}, 2)."""
    words = where.split()
    if not words:
        fail(f"{place}: empty where field")
    corner, at, sample = words[0], {}, None
    rest = words[1:]
    if len(rest) >= 2 and rest[-2] == "sample" and rest[-1].isdigit():
        sample, rest = int(rest[-1]), rest[:-2]
    for word in rest:
        name, equals, value = word.partition("=")
        if not equals:
            fail(f"{place}: cannot read {word!r} in where field {where!r}")
        try:
            at[name] = float(value)
        except ValueError:
            at[name] = value
    return corner, at, sample


def conditions(runs, order=()):
    """Corners (in the given order), mismatch samples and at-values of a row's runs."""
    corners, samples, at = [], set(), {}
    for where, _, _, place in runs:
        corner, values, sample = parse_where(where, place)
        if corner not in corners:
            corners.append(corner)
        if sample is not None:
            samples.add(sample)
        for name, value in values.items():
            at.setdefault(name, [])
            if value not in at[name]:
                at[name].append(value)
    order = list(order)
    corners.sort(key=lambda corner: order.index(corner) if corner in order else len(order))
    parts = [", ".join(corners)]
    if samples:
        parts[0] += f", {len(samples)} mismatch samples"
    order = list(PARAMETERS)
    for name in sorted(at, key=lambda name: order.index(name) if name in order else len(order)):
        values = at[name]
        label, scale, unit = PARAMETERS.get(name, (name, 1, ""))
        numbers = [value for value in values if isinstance(value, float)]
        words = [number(value * scale, strip=True) for value in sorted(numbers)]
        words += [value for value in values if not isinstance(value, float)]
        parts.append(f"{label} {', '.join(words)}{' ' + unit if unit else ''}")
    return "; ".join(parts)


def limit(spec, unit):
    """The row's bar as the configuration gives it."""
    low, high = spec.get("min"), spec.get("max")
    say = (lambda value: number(value, strip=True) if isinstance(value, (int, float))
           else str(value))
    if low is not None and high is not None:
        text = say(low) if low == high else f"{say(low)} to {say(high)}"
    elif low is not None:
        text = f"at least {say(low)}"
    elif high is not None:
        text = f"at most {say(high)}"
    else:
        return "reported" + (" (stretch)" if spec.get("stretch") else "")
    text += f" {unit}" if unit else ""
    if "statistic" in spec:
        text += f" ({spec['statistic']})"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def source(spec):
    return SOURCES.get(spec["figure"].split(".")[0], DEFAULT_SOURCE)


def cell(text):
    return str(text).replace("|", "\\|")


def table(specs, runs, run_name, config=CONFIG, corners=()):
    config = Path(config).resolve()
    config = config.relative_to(ROOT) if config.is_relative_to(ROOT) else config
    unknown = [row for row in runs if row not in specs]
    if unknown:
        place = runs[unknown[0]][0][3]
        fail(f"{place}: row(s) {', '.join(unknown)} not in {config} "
             "or the files it includes")
    lines = [f"Electrical characteristics from the {run_name}. Min and max are over every "
             "corner, case and mismatch sample listed; typ is the tt run, or the range of "
             "the tt runs.", "",
             "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        unit = spec.get("unit", "")
        if name not in runs:
            words = [spec.get("about", name), "not measured", "", "", "", unit,
                     limit(spec, unit), source(spec)]
        else:
            values = [value for _, value, _, _ in runs[name]]
            csv_units = {run_unit for _, _, run_unit, _ in runs[name] if run_unit}
            if unit and csv_units - {unit}:
                fail(f"row {name}: unit {unit!r} in the configuration, "
                     f"{', '.join(sorted(csv_units))} in the values")
            unit = unit or ", ".join(sorted(csv_units))
            typical = [value for where, value, _, place in runs[name]
                       if parse_where(where, place)[0] == "tt"]
            if len(typical) == 1:
                typ = number(typical[0])
            elif typical and min(typical) == max(typical):
                typ = number(typical[0])
            elif typical:
                typ = f"{number(min(typical))} to {number(max(typical))}"
            else:
                typ = ""
            words = [spec.get("about", name), conditions(runs[name], corners), number(min(values)), typ,
                     number(max(values)), unit, limit(spec, unit), source(spec)]
        lines.append("| " + " | ".join(cell(word) for word in words) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True,
                        help='the run that made it, e.g. "signoff run of 2026-12-24 on commit 7baafa4"')
    parser.add_argument("--config", default=str(CONFIG),
                        help="sign-off configuration whose rows and includes name the rows")
    parser.add_argument("--out", help="Markdown file to write (default: standard output)")
    arguments = parser.parse_args(argv)
    specs, corners = read_config(arguments.config)
    text = table(specs, read_values(arguments.values), arguments.run, arguments.config, corners)
    if arguments.out:
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
