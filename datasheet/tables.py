#!/usr/bin/env python3
import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow", "fast"]
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>[a-z_]+)(?: sample (?P<sample>\d+))?(?P<at>(?: [a-z_]+=\S+)*)$")

SOURCES = {
    "haucia": "extracted core, schematic bias, trim DAC and buffers",
    "core": "extracted core",
}

GROUPS = [
    ("Function", ["function_tt", "function", "core_function", "settle"]),
    ("Gain and offset", ["gain", "gain_mismatch", "offset", "gain_raw", "offset_raw"]),
    ("Signal path", ["bandwidth", "cmrr", "thd", "noise"]),
    ("Supply", ["idd_on", "idd_off"]),
    ("Stability and start-up", ["conveyor_pm", "buffer_pm", "iref_pm", "startup", "startup_release"]),
    ("Trim range", ["gain_trim_low", "gain_trim_high", "offset_trim_low", "offset_trim_high"]),
    ("Model", ["model"]),
]

NAMES = {
    "function_tt": "Differential output, typical",
    "function": "Differential output",
    "core_function": "Differential Z output of the core",
    "settle": "Settling error",
    "gain": "Gain error after trim",
    "gain_mismatch": "Gain error after trim, mismatch",
    "offset": "Input offset after trim",
    "gain_raw": "Gain before trim",
    "offset_raw": "Input offset before trim",
    "bandwidth": "Bandwidth",
    "cmrr": "CMRR",
    "thd": "THD",
    "noise": "Input noise",
    "idd_on": "Enabled supply current",
    "idd_off": "Disabled supply current",
    "conveyor_pm": "Conveyor phase margin",
    "buffer_pm": "Buffer phase margin",
    "iref_pm": "Trim reference phase margin",
    "startup": "Bias current after start",
    "startup_release": "Start-up branch current",
    "gain_trim_low": "Lowest gain step",
    "gain_trim_high": "Highest gain step",
    "offset_trim_low": "Most negative offset correction",
    "offset_trim_high": "Most positive offset correction",
    "model": "Model agreement",
}

CONDITIONS = {
    "function_tt": "full scale, gain 16, offset 32, VEXC 1.9 V",
    "function": "full scale, gain 16, offset 32, VEXC 1.8 and 2.0 V",
    "core_function": "Z outputs of the core, full scale, gain 16, offset 32",
    "settle": "output error 3 us after EN rises, worst of every enable of the wake bench",
    "gain": "trimmed at 27 C and 1.8 V, codes held at the corner",
    "gain_mismatch": "trimmed at 27 C and 1.8 V, codes held at the corner",
    "offset": "input-referred, trimmed at 27 C and 1.8 V, codes held at the corner",
    "gain_raw": "before trim, gain 16, offset 32, 27 C",
    "offset_raw": "input-referred, before trim, gain 16, offset 32, 27 C",
    "bandwidth": "-3 dB, differential, worst of gain codes 0, 16 and 31",
    "cmrr": "dc, input common mode 0.9 to 1.0 V",
    "thd": "10 mV differential at 10 kHz",
    "noise": "input-referred, 10 Hz to 10 kHz, bridge arms noiseless",
    "idd_on": "EN high, full scale, mid codes",
    "idd_off": "EN low",
    "conveyor_pm": "X loop broken, worse of differential and common mode",
    "buffer_pm": "2 pF, loop broken at the input device",
    "iref_pm": "trim reference loop broken",
    "startup": "IB 3 us after the worst of four starts, over the running IB",
    "startup_release": "start-up branch 3 us after the worst start, share of IB",
    "gain_trim_low": "gain code 0 against 16, 27 C, 1.8 V",
    "gain_trim_high": "gain code 31 against 16, 27 C, 1.8 V",
    "offset_trim_low": "offset code 63 against 32, input-referred, 27 C, 1.8 V",
    "offset_trim_high": "offset code 0 against 32, input-referred, 27 C, 1.8 V",
    "model": "output 3 us after enable against the transistors, share of 0.8 V",
}


PARAMETERS = [
    ("rx", "RX", "kohm", 1e-3, "{:.4f}"),
    ("rz0", "RZ at gain code 0", "kohm", 1e-3, "{:.3f}"),
    ("rz16", "RZ at gain code 16", "kohm", 1e-3, "{:.3f}"),
    ("rz31", "RZ at gain code 31", "kohm", 1e-3, "{:.3f}"),
    ("alpha", "Conveyor current transfer, Z over X", "", 1.0, "{:.5f}"),
    ("beta", "Conveyor voltage transfer, X over Y", "", 1.0, "{:.5f}"),
    ("vos", "Input offset of the core", "uV", 1e6, "{:.3f}"),
    ("iu", "DAC unit current", "nA", 1e9, "{:.3f}"),
    ("idac_mid", "DAC ZSP minus ZSN current at code 32", "nA", 1e9, "{:.3f}"),
    ("iped", "Pedestal current into each Z node", "uA", 1e6, "{:.4f}"),
    ("buffer_gain", "Buffer gain", "", 1.0, "{:.5f}"),
    ("buffer_offset", "Buffer offset", "mV", 1e3, "{:.3f}"),
    ("f_core", "Core pole", "MHz", 1e-6, "{:.3f}"),
    ("f_buffer", "Buffer pole", "MHz", 1e-6, "{:.3f}"),
    ("t_wake", "Wake delay after EN", "ns", 1e9, "{:.1f}"),
    ("tau_wake", "Wake time constant", "ns", 1e9, "{:.1f}"),
]


class InputError(Exception):
    pass


def load_config(root, path, specs=None):
    specs = {} if specs is None else specs
    file = root / path
    if not file.is_file():
        raise InputError(f"{file}: no such configuration")
    with open(file, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise InputError(f"{file}: {error}") from None
    if "include" in data:
        load_config(root, data["include"], specs)
    for spec in data.get("spec", []):
        specs[spec["name"]] = spec
    return specs


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such values file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise InputError(f"{path}:1: the header is not {','.join(HEADER)}")
    entries = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise InputError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, value, unit, netlist = fields
        match = WHERE.match(where)
        if not row or not match:
            raise InputError(f"{path}:{number}: cannot read row '{row}' at '{where}'")
        try:
            number_value = float(value)
        except ValueError:
            raise InputError(f"{path}:{number}: value '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise InputError(f"{path}:{number}: value '{value}' is not finite")
        if netlist not in ("schematic", "layout"):
            raise InputError(f"{path}:{number}: unknown netlist '{netlist}'")
        entries.append({
            "row": row,
            "where": where,
            "corner": match["corner"],
            "sample": int(match["sample"]) if match["sample"] else 0,
            "at": match["at"].strip(),
            "value": number_value,
            "unit": unit,
        })
    if not entries:
        raise InputError(f"{path}: no values")
    return entries


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such parameter file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise InputError(f"{path}:{number}: cannot read '{line}'")
        try:
            value = float(fields[1])
        except ValueError:
            raise InputError(f"{path}:{number}: value '{fields[1]}' is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{path}:{number}: value '{fields[1]}' is not finite")
        if fields[0] in found:
            raise InputError(f"{path}:{number}: {fields[0]} given twice")
        found[fields[0]] = value
    for name, *_ in PARAMETERS:
        if name not in found:
            raise InputError(f"{path}: no {name}")
    return found


def model_parameters(directory, run, generator):
    by_corner = {corner: read_parameters(Path(directory) / corner / "haucia.params") for corner in CORNERS}
    rows = []
    for name, label, unit, scale, form in PARAMETERS:
        rows.append([f"{label} ({name})"] + [form.format(by_corner[corner][name] * scale) for corner in CORNERS]
                    + [unit])
    lines = [f".. generated by {generator}", ""]
    lines += list_table(f"Model parameters from the model bench's block runs, {run}", [40, 15, 15, 15, 10],
                        ["Parameter", "tt", "slow", "fast", "Unit"], rows)
    return "\n".join(lines) + "\n"


def order(entry):
    corner = entry["corner"]
    rank = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
    return (rank, corner, entry["at"], entry["sample"])


def margin(value, spec):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def summarize(entries, spec):
    entries = sorted(entries, key=order)
    values = [entry["value"] for entry in entries]
    typical = [entry["value"] for entry in entries if entry["corner"] == "tt"]
    summary = {
        "least": min(values),
        "typical": statistics.median(typical) if typical else None,
        "greatest": max(values),
        "count": len(values),
        "worst": None,
        "worst_where": None,
        "met": None,
    }
    if "min" in spec or "max" in spec:
        worst = min(entries, key=lambda entry: (margin(entry["value"], spec), order(entry)))
        summary["worst"] = worst["value"]
        summary["worst_where"] = worst["where"]
        summary["met"] = margin(worst["value"], spec) >= 0
    return summary


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return f"{value:.2g}"
    text = f"{value:#.4g}"
    return text if "e" not in text else f"{value:.4f}"


def bound(value):
    return f"{value:g}"


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{bound(spec['min'])} to {bound(spec['max'])}"
    elif "min" in spec:
        text = f"at least {bound(spec['min'])}"
    elif "max" in spec:
        text = f"at most {bound(spec['max'])}"
    else:
        return "none"
    return f"{text} {unit}".strip()


def status_text(spec, summary):
    if summary is None:
        return "not in this run"
    if summary["met"] is None:
        return "measured"
    verdict = "met" if summary["met"] else "missed"
    if spec.get("stretch"):
        verdict += " (stretch)"
    return f"{verdict}, worst {number(summary['worst'])} at {summary['worst_where']}"


def corners_text(entries, with_conditions):
    corners = sorted({entry["corner"] for entry in entries}, key=lambda corner: order({"corner": corner, "at": "", "sample": 0}))
    samples = {entry["corner"]: entry["sample"] for entry in entries}
    text = ", ".join(corners)
    largest = max(samples.values())
    if largest:
        text += f", {largest} mismatch samples each"
    conditions = sorted({entry["at"] for entry in entries if entry["at"]})
    if conditions and with_conditions:
        text += ", at " + " and ".join(condition.replace(" ", ", ") for condition in conditions)
    return text


def collect(values, core_values, specs, core_specs):
    by_row = {}
    for source, entries, known in (("haucia", values, specs), ("core", core_values, core_specs)):
        for entry in entries:
            if entry["row"] not in known:
                raise InputError(f"row '{entry['row']}' of the {source} values is not in its configuration")
            spec = known[entry["row"]]
            if entry["unit"] != spec.get("unit", ""):
                raise InputError(f"row '{entry['row']}' at {entry['where']}: unit '{entry['unit']}', "
                                 f"configuration says '{spec.get('unit', '')}'")
            by_row.setdefault(entry["row"], (source, []))[1].append(entry)
    return by_row


def source_text(row, source):
    if row == "model":
        return "model against " + SOURCES["haucia"]
    return SOURCES[source]


def list_table(title, widths, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            # a cell of punctuation alone reads as a section line
            if cell and not any(character.isalnum() for character in cell):
                cell = "\\" + cell
            lines.append(("   * - " if index == 0 else "     - ") + cell)
    return lines


def characteristics(by_row, specs, core_specs, run, generator):
    every = dict(specs)
    every.update(core_specs)
    placed = [row for _, rows in GROUPS for row in rows]
    groups = GROUPS + [("Other rows", sorted(row for row in every if row not in placed))]
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Specification", "Status", "Source"]
    rows = []
    for group, names in groups:
        for row in names:
            if row not in every:
                continue
            spec = every[row]
            source, entries = by_row.get(row, ("core" if row in core_specs else "haucia", []))
            summary = summarize(entries, spec) if entries else None
            conditions = CONDITIONS.get(row, "")
            if entries:
                conditions = f"{conditions} ({corners_text(entries, False)})" if conditions else corners_text(entries, True)
            rows.append([
                f"{NAMES.get(row, spec.get('about', row))} ({row})",
                conditions,
                number(summary["least"]) if summary else "",
                number(summary["typical"]) if summary else "",
                number(summary["greatest"]) if summary else "",
                spec.get("unit", ""),
                limit_text(spec),
                status_text(spec, summary),
                source_text(row, source),
            ])
    lines = [f".. generated by {generator}", ""]
    lines += list_table(f"Electrical characteristics, {run}", [14, 18, 7, 7, 7, 5, 10, 14, 12], header, rows)
    return "\n".join(lines) + "\n"


def by_corner(by_row, specs, core_specs, run, generator):
    every = dict(specs)
    every.update(core_specs)
    rows = []
    for _, names in GROUPS:
        for row in names:
            if row not in by_row:
                continue
            _, entries = by_row[row]
            cells = [row]
            for corner in CORNERS:
                values = [entry["value"] for entry in entries if entry["corner"] == corner]
                if not values:
                    cells.append("")
                elif len(values) == 1:
                    cells.append(number(values[0]))
                else:
                    cells.append(f"{number(min(values))} to {number(max(values))}")
            cells.append(every[row].get("unit", ""))
            rows.append(cells)
    lines = [f".. generated by {generator}", ""]
    lines += list_table(f"Figures at each corner, {run}", [20, 20, 20, 20, 8],
                        ["Row", "tt", "slow", "fast", "Unit"], rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables from sign-off values")
    parser.add_argument("--values", required=True)
    parser.add_argument("--core-values", required=True)
    parser.add_argument("--model-params", required=True)
    parser.add_argument("--run", required=True)
    parser.add_argument("--config", default="signoff/haucia.toml")
    parser.add_argument("--core-config", default="signoff/core.toml")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    root = Path(arguments.root)
    generator = f"datasheet/tables.py from {arguments.values} and {arguments.core_values}"
    parameters_generator = f"datasheet/tables.py from {arguments.model_params}/*/haucia.params"
    try:
        specs = load_config(root, arguments.config)
        core_specs = load_config(root, arguments.core_config)
        by_row = collect(read_values(arguments.values), read_values(arguments.core_values), specs, core_specs)
        parameters = model_parameters(arguments.model_params, arguments.run, parameters_generator)
    except InputError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "model_parameters.rst").write_text(parameters)
    (out / "characteristics.rst").write_text(characteristics(by_row, specs, core_specs, arguments.run, generator))
    (out / "corners.rst").write_text(by_corner(by_row, specs, core_specs, arguments.run, generator))
    for row in sorted(set(specs) | set(core_specs)):
        if row not in by_row:
            print(f"tables: row '{row}' is not in this run", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
