#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

sys.dont_write_bytecode = True
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from tables import CORNERS, InputError, read_source, read_values

COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
TARGET_GAIN = 40.0
SUMMARY = re.compile(r"^(?P<verdict>PASS|FAIL) (?P<check>[A-Za-z0-9_]+): (?P<detail>.+)$")


def columns_of(path, names, rows, separator):
    columns = {name: [] for name in names}
    for number, fields in rows:
        if len(fields) != len(names):
            raise InputError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: cannot read '{separator.join(fields)}'") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if not columns[names[0]]:
        raise InputError(f"{path}: no data")
    return columns


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such data file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != names:
        raise InputError(f"{path}:1: the columns are not {' '.join(names)}")
    rows = [(number, line.split()) for number, line in enumerate(lines[1:], start=2) if line.split()]
    return columns_of(path, names, rows, " ")


def read_csv(path, names):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such sweep file")
    with open(path, newline="") as handle:
        lines = [(number, fields) for number, fields in enumerate(csv.reader(handle), start=1)
                 if fields and not fields[0].startswith("#")]
    if not lines or [name.strip() for name in lines[0][1]] != names:
        raise InputError(f"{path}: the header is not {','.join(names)}")
    return columns_of(path, names, lines[1:], ",")


def read_summary(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such summary")
    results = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = SUMMARY.match(line.strip())
        if not match:
            raise InputError(f"{path}:{number}: cannot read '{line.strip()}'")
        results.append((match["check"], match["verdict"], match["detail"]))
    if not results:
        raise InputError(f"{path}: no results")
    return results


def row_values(entries, row):
    found = [entry for entry in entries if entry["row"] == row]
    if not found:
        raise InputError(f"row '{row}' is not in the values file")
    return found


def at_corner(entries, row, corner):
    found = [entry["value"] for entry in row_values(entries, row) if entry["corner"] == corner]
    if len(found) != 1:
        raise InputError(f"row '{row}' has {len(found)} values at {corner}, not one")
    return found[0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def wake(data, out):
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    peak = 0.0
    for corner in CORNERS:
        trace = read_columns(data / f"wake_{corner}.dat", ["time", "vout", "idd", "enable"])
        time = [value * 1e6 for value in trace["time"]]
        final = trace["vout"][-1]
        upper.plot(time, trace["vout"], color=COLOURS[corner], label=corner)
        middle.plot(time, [(value - final) * 1e3 for value in trace["vout"]], color=COLOURS[corner])
        current = [value * 1e6 for value in trace["idd"]]
        lower.plot(time, current, color=COLOURS[corner])
        peak = max(peak, max(value for moment, value in zip(time, current) if moment > 1.2))
    for axis in (upper, middle, lower):
        axis.axvline(1.0, color="grey", linestyle=":")
        axis.axvline(4.0, color="grey", linestyle="--")
        axis.grid(True, alpha=0.3)
    upper.set_ylabel("OUTP - OUTN (V)")
    upper.legend(loc="lower right", fontsize=8)
    upper.annotate("EN rises", (1.0, 0.5), xytext=(1.05, 0.5), fontsize=8)
    upper.annotate("3 us later", (4.0, 0.5), xytext=(4.05, 0.5), fontsize=8)
    for limit in (-0.8, 0.8):
        middle.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    middle.set_ylim(-2, 2)
    middle.set_ylabel("error at 5 us (mV)")
    # the inrush as the header closes reaches milliamps for a few nanoseconds and is clipped
    lower.set_ylim(-50, 1.3 * peak)
    lower.set_ylabel("IDD (uA)")
    lower.set_xlabel("time (us)")
    save(figure, out / "wake.png")


def transistor_gain_points(entries, corner):
    raw = at_corner(entries, "gain_raw", corner)
    low = [entry["value"] for entry in row_values(entries, "gain_trim_low") if entry["corner"] == corner]
    high = [entry["value"] for entry in row_values(entries, "gain_trim_high") if entry["corner"] == corner]
    if len(low) != 1 or len(high) != 1:
        raise InputError(f"gain_trim_low and gain_trim_high need one value each at {corner}")
    gains = {0: raw * (1 + low[0] / 100), 16: raw, 31: raw * (1 + high[0] / 100)}
    return {code: (gain / TARGET_GAIN - 1) * 100 for code, gain in gains.items()}


def gain_code(sweeps, entries, out):
    model = read_csv(sweeps / "gain.csv", ["gain_code", "gain", "gain_error_pct"])
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(model["gain_code"], model["gain_error_pct"], color="black", marker=".", label="model")
    for corner in CORNERS:
        points = transistor_gain_points(entries, corner)
        axis.plot(list(points), list(points.values()), linestyle="none", marker="o", fillstyle="none",
                  markersize=8, color=COLOURS[corner], label=f"transistors, {corner}")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("gain code G")
    axis.set_ylabel("gain error from 40 V/V (%)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "gain_code.png")


def offset_code(sweeps, entries, out):
    model = read_csv(sweeps / "offset.csv", ["offset_code", "correction_mv"])
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(model["offset_code"], model["correction_mv"], color="black", marker=".", label="model")
    for corner in CORNERS:
        points = {
            0: [entry["value"] for entry in row_values(entries, "offset_trim_high") if entry["corner"] == corner],
            63: [entry["value"] for entry in row_values(entries, "offset_trim_low") if entry["corner"] == corner],
        }
        if any(len(values) != 1 for values in points.values()):
            raise InputError(f"offset_trim_low and offset_trim_high need one value each at {corner}")
        axis.plot(list(points), [values[0] for values in points.values()], linestyle="none", marker="o",
                  fillstyle="none", markersize=8, color=COLOURS[corner], label=f"transistors, {corner}")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("offset code O")
    axis.set_ylabel("input-referred correction (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "offset_code.png")


def response(data, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for code in (0, 16, 31):
        trace = read_columns(data / f"response_{code}.dat", ["frequency", "gain", "phase"])
        axis.semilogx(trace["frequency"], [20 * math.log10(value) for value in trace["gain"]],
                      label=f"gain code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "response.png")


def noise(data, out):
    trace = read_columns(data / "noise_density.dat", ["frequency", "density"])
    frequency, density = trace["frequency"], trace["density"]
    power = sum((frequency[i + 1] - frequency[i]) * (density[i] ** 2 + density[i + 1] ** 2) / 2
                for i in range(len(frequency) - 1))
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.loglog(frequency, [value * 1e9 for value in density], color="tab:blue")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"{math.sqrt(power) * 1e6:.2f} uVrms from 10 Hz to 10 kHz, tt", fontsize=9)
    save(figure, out / "noise.png")
    return math.sqrt(power) * 1e6


def mismatch(entries, out):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.4))
    for axis, row, unit, label in ((axes[0], "gain_mismatch", "%", "trimmed gain error"),
                                   (axes[1], "offset", "mV", "trimmed input offset")):
        found = row_values(entries, row)
        for position, corner in enumerate(CORNERS):
            values = [entry["value"] for entry in found if entry["corner"] == corner]
            if not values:
                raise InputError(f"row '{row}' has no values at {corner}")
            spread = [position + 0.25 * ((i % 5) - 2) / 2 for i in range(len(values))]
            axis.plot(spread, values, linestyle="none", marker="o", markersize=4, color=COLOURS[corner])
        for limit in (-1.0, 1.0):
            axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.set_xticks(range(len(CORNERS)), CORNERS)
        axis.set_ylim(-1.2, 1.2)
        axis.set_ylabel(f"{label} ({unit})")
        axis.grid(True, axis="y", alpha=0.3)
    save(figure, out / "mismatch.png")


def sources(paths):
    """what the runs simulated, from their netlists' headers"""
    return ", ".join(sorted({read_source(path) for path in paths}))


def sentence(text):
    return text[0].upper() + text[1:]


def figure_text(folder, name, caption, generator):
    return (f".. generated by {generator}\n\n.. figure:: {folder}/{name}.png\n\n"
            f"   {caption} Generated by datasheet/plots.py in make datasheet.\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("--data", required=True, help="folder of the datasheet decks' wrdata files")
    parser.add_argument("--sweeps", required=True, help="folder of the model sweeps")
    parser.add_argument("--values", required=True)
    parser.add_argument("--netlist", required=True, help="the sign-off run's netlist of the core")
    parser.add_argument("--run", required=True, help="label of the sign-off run that made the values")
    parser.add_argument("--curves-run", required=True, help="label of the datasheet decks' runs")
    parser.add_argument("--sweeps-run", required=True, help="label of the model sweeps' run")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    data, sweeps, out = Path(arguments.data), Path(arguments.sweeps), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    generator = "datasheet/plots.py"
    try:
        transistors = read_source(arguments.netlist)
        wake_source = sentence(sources(data / f"wake_{corner}.source" for corner in CORNERS))
        response_source = sentence(sources([data / "response.source"]))
        noise_source = sentence(sources([data / "noise_density.source"]))
        entries = read_values(arguments.values)
        summary = read_summary(sweeps / "summary.txt")
        wake(data, out)
        response(data, out)
        total = noise(data, out)
        mismatch(entries, out)
        gain_code(sweeps, entries, out)
        offset_code(sweeps, entries, out)
        # read for its format only, since the model is linear and the summary gives its checks
        read_csv(sweeps / "linearity.csv", ["gain_code", "vin_mv", "out_v", "error_pct"])
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    signoff_points = f"transistor points from the trimrange and gain_raw rows ({transistors}, {arguments.run})"
    captions = {
        "wake": "Differential output, its difference from the value at 5 us, and supply current as EN and the bridge excitation rise together at 1 us, "
                f"at full-scale input, gain code 16 and offset code 32, at each corner. {wake_source}, "
                f"from the wake_trace deck, {arguments.curves_run}.",
        "response": "Differential response at gain codes 0, 16 and 31 at tt. "
                    f"{response_source}, from the response deck, {arguments.curves_run}.",
        "noise": "Input-referred noise density at tt, estimated by .noise of the enabled circuit with the bridge arms "
                 f"noiseless. The total in the title ({total:.2f} uVrms) is integrated from the plotted points. "
                 f"{noise_source}, from the noise_density deck, {arguments.curves_run}.",
        "mismatch": "Gain error and input offset after trim for each of the 20 mismatch samples at each corner, "
                    "with the specification's limits dashed. "
                    f"{sentence(transistors)}, rows gain_mismatch and offset of the {arguments.run}.",
        "gain_code": f"Gain error from 40 V/V against gain code. The line is the model "
                     f"({arguments.sweeps_run}), the circles are {signoff_points}.",
        "offset_code": "Input-referred offset correction against offset code, relative to code 32. The line is the "
                       f"model ({arguments.sweeps_run}), the circles are the transistor points of offset codes 0 and "
                       f"63 from the trimrange rows ({transistors}, {arguments.run}).",
    }
    for name, caption in captions.items():
        (out / f"{name}.rst").write_text(figure_text(out.name, name, caption, generator))

    lines = [f".. generated by {generator} from {sweeps / 'summary.txt'}", "",
             f".. list-table:: Model sweeps, {arguments.sweeps_run}", "   :header-rows: 1", "   :widths: 25 10 65", "",
             "   * - Check", "     - Result", "     - Detail"]
    for check, verdict, detail in summary:
        lines += [f"   * - {check}", f"     - {verdict}", f"     - {detail}"]
    (out / "sweeps.rst").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
