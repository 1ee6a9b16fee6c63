# Datasheet of nakprim_opamp from the last sign-off run and the range bench
import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys

TITLE = "nakprim_opamp datasheet"
CELL = "nakprim_opamp"
TYPICAL = ("tt", 27.0, 0.9)
RUN_COMMAND = "signoff run signoff/opamp.toml"
RANGE_FIGURES = ("cm_low_v", "cm_high_v", "swing_low_v", "swing_high_v")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
POINT = re.compile(r"^(\S+) temp=(-?[0-9.]+) vdd=([0-9.]+)$")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
FOLDER = re.compile(r"^(.+)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$")

DESCRIPTION = """\
`nakprim_opamp` is a two-stage op-amp for SKY130 at 0.9 V, 100 nA of bias and a load of 10 pF, drawn with the nakprim library of matched primitives. An NMOS composite input pair folds into PMOS composite fold sources and PMOS cascodes, and an NMOS composite mirror gives the first stage's output N1. A composite output stage of 550 nA drives OUT. The loop is compensated indirectly, with CC1 from OUT to the fold node and CC2 from OUT to the internal node of the mirror's output device. Every branch is a copy of the 100 nA taken at IBIAS.

Every simulated figure below comes from the extracted netlist, signoff's R+C extraction of the layout, with the wiring inside VDD and VSS dropped."""

PINS = [
    ("VDD", "supply, 0.81 to 0.99 V"),
    ("VSS", "ground"),
    ("INP", "non-inverting input"),
    ("INN", "inverting input"),
    ("OUT", "output, for 10 pF"),
    ("IBIAS", "100 nA sunk into the op-amp from a source at VDD"),
]

NOT_SIMULATED = [
    "rejection of the negative supply (VSS), since only VDD carries an ac source in the ac bench",
    "large-signal settling beyond the 0.2 V slew step of the slew bench",
    "temperatures outside -40 to 85 C and supplies outside 0.81 to 0.99 V",
    "ageing, hot-carrier and bias-temperature drift",
    "ESD and latch-up",
    "coupling through the substrate and the wells to or from other blocks",
    "a load other than 10 pF, and any resistive load",
    "a bias current other than 100 nA",
    "noise other than the input-referred density at 1 kHz",
    "the offset under mismatch at any corner other than tt, and its drift with temperature",
    "start-up from zero supply and power-supply ramps",
]


class Refusal(Exception):
    pass


# Readers
def read_text(path, what):
    if not os.path.isfile(path):
        raise Refusal(f"{path}: missing ({what})")
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Refusal(f"{path}: can't read ({what}): {error}")


def number(text, where):
    text = text.strip()
    if not NUMBER.match(text):
        raise Refusal(f"{where}: garbled number '{text}'")
    value = float(text)
    if not math.isfinite(value):
        raise Refusal(f"{where}: garbled number '{text}'")
    return value


def parse_point(text, where):
    match = POINT.match(text.strip())
    if not match:
        raise Refusal(f"{where}: garbled point '{text}'")
    corner, temp, vdd = match.groups()
    return corner, number(temp, where), number(vdd, where)


def describe(point):
    corner, temp, vdd = point
    return f"{corner}, {temp:g} C, {vdd:g} V"


def read_report(path):
    text = read_text(path, "signoff's report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise Refusal(f"{path}: garbled JSON: {error}")
    if not isinstance(report, dict):
        raise Refusal(f"{path}: garbled report, not an object")
    for key, kind in (("version", str), ("name", str), ("figures", dict), ("checks", dict), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise Refusal(f"{path}: no {key} in the report")
    if report["name"] != "opamp":
        raise Refusal(f"{path}: the report is of '{report['name']}', not of signoff/opamp.toml")
    if "spec" not in report["checks"]:
        raise Refusal(f"{path}: the report has no spec check, so the run left the specification out")
    names = [key[5:] for key in report["figures"] if key.startswith("spec.")]
    if not names:
        raise Refusal(f"{path}: the report holds no spec figure")
    return report, names


def read_values(path):
    text = read_text(path, "signoff's values")
    lines = text.splitlines()
    rows = {}
    reader = csv.reader(lines)
    try:
        header = next(reader)
    except StopIteration:
        raise Refusal(f"{path}: empty")
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise Refusal(f"{path}: garbled header '{','.join(header)}'")
    for line_number, fields in enumerate(reader, start=2):
        where = f"{path} line {line_number}"
        if len(fields) != 5:
            raise Refusal(f"{where}: {len(fields)} fields, not 5")
        name, point, value, unit, netlist = fields
        if netlist != "layout":
            raise Refusal(f"{where}: row {name} ran on the {netlist} netlist, not on the extracted layout")
        rows.setdefault(name, []).append(
            {"where": point, "value": number(value, where), "unit": unit, "netlist": netlist, "line": line_number})
    return rows


def read_table(path):
    text = read_text(path, "signoff's table")
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise Refusal(f"{path}: no specification table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    expected = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != expected:
        raise Refusal(f"{path}: garbled header '{lines[0]}'")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(expected):
            raise Refusal(f"{path}: garbled row '{line}'")
        row = dict(zip(expected, cells))
        match = re.match(r"^at (least|most) (\S+)$", row["Limit"])
        if not match:
            raise Refusal(f"{path}: garbled limit '{row['Limit']}'")
        row["sense"] = "min" if match.group(1) == "least" else "max"
        row["limit"] = number(match.group(2), f"{path}: limit of '{row['Row']}'")
        row["stretch"] = "(stretch)" in row["Status"]
        rows.append(row)
    return rows


# Rows of the specification
def worst_of(values, sense):
    pick = min if sense == "min" else max
    return pick(values, key=lambda entry: entry["value"])


def is_met(value, sense, limit):
    return value >= limit if sense == "min" else value <= limit


def specification(report_path, names, values_path, values, table_path, table):
    if len(table) != len(names):
        raise Refusal(f"{table_path}: {len(table)} rows, where {report_path} gives {len(names)} spec figures")
    rows = []
    for name, line in zip(names, table):
        if name not in values:
            raise Refusal(f"{values_path}: no values of row {name}")
        entries = values[name]
        units = {entry["unit"] for entry in entries}
        if units != {line["Unit"]}:
            raise Refusal(f"{values_path}: row {name} is in {', '.join(sorted(units))}, "
                          f"where {table_path} gives its row '{line['Row']}' in {line['Unit']}")
        row = {"name": name, "about": line["Row"], "unit": line["Unit"], "sense": line["sense"],
               "limit": line["limit"], "stretch": line["stretch"]}
        samples = [SAMPLE.match(entry["where"].strip()) for entry in entries]
        if len(entries) > 1 and any(samples):
            # A design row of our own holds every mismatch sample at one corner.
            if not all(samples):
                raise Refusal(f"{values_path}: row {name} mixes mismatch samples and points")
            corners = {match.group(1) for match in samples}
            if len(corners) != 1:
                raise Refusal(f"{values_path}: row {name} has samples at {', '.join(sorted(corners))}")
            numbers = [int(match.group(2)) for match in samples]
            if sorted(numbers) != list(range(1, len(numbers) + 1)):
                raise Refusal(f"{values_path}: row {name} has samples {' '.join(str(number) for number in numbers)}, not 1 to {len(numbers)}")
            worst = worst_of(entries, line["sense"])
            row["single"] = False
            row["sampled"] = len(entries)
            row["typical"] = statistics.mean(entry["value"] for entry in entries)
            row["worst"] = worst["value"]
            corner, number_text = SAMPLE.match(worst["where"].strip()).groups()
            row["where"] = f"{corner}, sample {number_text} of {len(entries)}"
        elif len(entries) == 1:
            row["single"] = True
            row["typical"] = row["worst"] = entries[0]["value"]
            row["where"] = entries[0]["where"]
        else:
            row["single"] = False
            points = {}
            for entry in entries:
                point = parse_point(entry["where"], f"{values_path} line {entry['line']}")
                if point in points:
                    raise Refusal(f"{values_path} line {entry['line']}: row {name} has two values at {describe(point)}")
                points[point] = entry["value"]
            if TYPICAL not in points:
                raise Refusal(f"{values_path}: row {name} has no value at {describe(TYPICAL)}")
            worst = worst_of(entries, line["sense"])
            row["typical"] = points[TYPICAL]
            row["worst"] = worst["value"]
            row["where"] = describe(parse_point(worst["where"], values_path))
            row["point"] = parse_point(worst["where"], values_path)
            row["points"] = points
        row["met"] = is_met(row["worst"], row["sense"], row["limit"])
        rows.append(row)
    return rows


def corners_of(rows):
    corners = []
    for row in rows:
        for corner, _, _ in row.get("points", {}):
            if corner not in corners:
                corners.append(corner)
    return corners


# Run folders and their files
def point_folders(folder):
    if not os.path.isdir(folder):
        raise Refusal(f"{folder}: missing (run folders)")
    found = {}
    for name in os.listdir(folder):
        match = FOLDER.match(name)
        if match:
            corner, temp, vdd = match.groups()
            found[(corner, number(temp, os.path.join(folder, name)), number(vdd, os.path.join(folder, name)))] = \
                os.path.join(folder, name)
    return found


def run_folder(folder, point):
    found = point_folders(folder)
    if point not in found:
        raise Refusal(f"{folder}: no run folder at {describe(point)}")
    return found[point]


def read_columns(path, what, count):
    text = read_text(path, what)
    columns = [[] for _ in range(count)]
    for line_number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise Refusal(f"{path} line {line_number}: {len(fields)} columns, not {count}")
        for column, field in zip(columns, fields):
            column.append(number(field, f"{path} line {line_number}"))
    if len(columns[0]) < 2:
        raise Refusal(f"{path}: fewer than two lines of data")
    return columns


def read_loop_gain(path):
    frequency, gain, again, phase = read_columns(path, "loop gain of the ac bench", 4)
    if frequency != again or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise Refusal(f"{path}: garbled frequencies")
    return frequency, gain, phase


def read_step(path):
    time, source, again, output = read_columns(path, "step of the slew bench", 4)
    if time != again or any(b < a for a, b in zip(time, time[1:])):
        raise Refusal(f"{path}: garbled times")
    return time, source, output


def log_figures(path, names, what):
    text = read_text(path, what)
    errors = re.findall(r"^.*(?:Error|failed!).*$", text, re.M)
    if errors:
        raise Refusal(f"{path}: {errors[0].strip()}")
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        value = number(match.group(2), f"{path}: {name}")
        if name in found and abs(found[name] - value) > 1e-6 * abs(value):
            raise Refusal(f"{path}: {name} is printed as {found[name]:g} and as {value:g}")
        found[name] = value
    for name in names:
        if name not in found:
            raise Refusal(f"{path}: no {name}")
    return found


# 0 dB crossing of a loop gain, interpolated in log frequency
def crossing(frequency, gain):
    for index in range(1, len(gain)):
        if gain[index - 1] > 0 >= gain[index]:
            share = gain[index - 1] / (gain[index - 1] - gain[index])
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            return 10 ** (low + share * (high - low))
    return None


def offset_samples(folder, count):
    samples = []
    for sample in range(1, count + 1):
        path = os.path.join(folder, f"tt_sample_{sample}", "run.log")
        samples.append(log_figures(path, ["offset_mv"], f"offset sample {sample}")["offset_mv"])
    return samples


def study_figures(path):
    text = read_text(path, "mismatch study")
    title = text.splitlines()[0] if text else ""
    if not title.startswith("# "):
        raise Refusal(f"{path}: no title")
    figures = {}
    for key, pattern in (("samples", r"^\| samples \| (\S+) \|$"), ("mean", r"^\| mean \| (\S+) mV \|$"),
                         ("sigma", r"^\| sigma \| (\S+) mV \|$")):
        match = re.search(pattern, text, re.M)
        if not match:
            raise Refusal(f"{path}: no {key} of the offset")
        figures[key] = number(match.group(1), f"{path}: {key}")
    return title[2:].strip(), figures


# Range run
def read_range_log(path):
    text = read_text(path, "log of the range run")
    lines = text.splitlines()
    header = {}
    for line, key in zip(lines, ("command", "version", "commit", "tree")):
        if not line.startswith(f"{key}: ") or not line[len(key) + 2:].strip():
            raise Refusal(f"{path}: garbled, no {key} line")
        header[key] = line[len(key) + 2:].strip()
    if header["tree"] not in ("clean", "uncommitted changes"):
        raise Refusal(f"{path}: garbled tree line '{header['tree']}'")
    if len(lines) < 5 or not lines[-1].startswith("Not a sign-off."):
        raise Refusal(f"{path}: signoff sim did not finish: '{lines[-1]}'")
    command = header["command"]
    words = shlex.split(command)
    settings = {"temp": None, "vdd": None, "corner": None, "out": None}
    for index, word in enumerate(words):
        following = words[index + 1] if index + 1 < len(words) else ""
        if word == "--at" and "=" in following:
            key, listed = following.split("=", 1)
            if key in settings:
                settings[key] = [number(item, f"{path}: --at {key}") for item in listed.split(",")]
        elif word == "--corner":
            settings["corner"] = following.split(",")
        elif word == "--out":
            settings["out"] = following
    if settings["temp"] is None or settings["vdd"] is None or settings["out"] is None:
        raise Refusal(f"{path}: the command gives no --at temp, --at vdd or --out")
    return header, settings


def range_points(path, settings, corners, root):
    folder = os.path.join(root, settings["out"], "spec", "range")
    found = point_folders(folder)
    runs = {}
    for corner in settings["corner"] or corners:
        for temp in settings["temp"]:
            for vdd in settings["vdd"]:
                point = (corner, temp, vdd)
                if point not in found:
                    raise Refusal(f"{folder}: no run folder at {describe(point)}, which {path} asked for")
                runs[point] = log_figures(os.path.join(found[point], "run.log"), RANGE_FIGURES, "range run")
    return runs


def narrowest(runs, low, high):
    point = min(runs, key=lambda key: runs[key][high] - runs[key][low])
    return point, runs[point][low], runs[point][high]


# The greatest lower or least upper edge, with the points that share it
def bound(runs, name, pick):
    point = pick(runs, key=lambda key: runs[key][name])
    value = runs[point][name]
    others = sum(1 for key in runs if key != point and abs(runs[key][name] - value) <= 1e-9)
    where = describe(point) + (f" and {count(others, 'other point')}" if others else "")
    return f"{value:.3f} V at {where}"


# Provenance
def tree_state(root):
    try:
        commit = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], check=True,
                                capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "-C", root, "status", "--porcelain"],
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise Refusal(f"{root}: no git commit to name the runs by: {error}")
    return commit, "clean" if not changes else "uncommitted changes"


def check_inputs(report_path, inputs, root):
    for name, digest in inputs.items():
        path = os.path.join(root, name)
        if not os.path.isfile(path):
            raise Refusal(f"{report_path}: input {name} of the run is missing")
        with open(path, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                raise Refusal(f"{report_path}: input {name} has changed since the run; run {RUN_COMMAND} again")


# Numbers as the datasheet prints them
def show(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def limit(row):
    words = "at least" if row["sense"] == "min" else "at most"
    return f"{words} {row['limit']:,g} {row['unit']}"


def status(row):
    text = "met" if row["met"] else "missed"
    return f"{text} (stretch)" if row["stretch"] else text


def count(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


# Figures
# Every picture is written as a palette PNG of at most 64 colours, which keeps the
# plots and the layout picture under the project's limit of 50 KB a built file.
SIZE_LIMIT = 51200


def save_palette(image, path):
    image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    return os.path.getsize(path)


def save_small(image, path):
    size = save_palette(image, path)
    if size > SIZE_LIMIT:
        raise Refusal(f"{path}: {size} bytes, over the 50 KB limit of a built file")


def save_figure(plt, figure, path):
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=110)
    plt.close(figure)
    buffer.seek(0)
    save_small(Image.open(buffer), path)


# A taller layout takes more bytes at the same width, so the picture is narrowed in
# fixed steps until it fits, and fails at the last step.
LAYOUT_WIDTHS = (900, 800, 700, 600)


def save_layout(source, path):
    from PIL import Image
    image = Image.open(source)
    for width in LAYOUT_WIDTHS:
        scaled = image
        if image.width > width:
            scaled = image.resize((width, round(image.height * width / image.width)), Image.LANCZOS)
        if width == LAYOUT_WIDTHS[-1]:
            save_small(scaled, path)
        elif save_palette(scaled, path) <= SIZE_LIMIT:
            return


def footer(figure, run):
    figure.text(0.01, 0.005, run, fontsize=7, color="#555555", ha="left", va="bottom")


def plot_loop_gain(plt, path, curves, run):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(8, 6.5))
    for curve, colour in zip(curves, ("#1f4e9c", "#c0392b")):
        frequency, gain, angle = curve["data"]
        ugbw_hz = curve["ugbw_khz"] * 1e3
        crossing_phase = curve["phase_margin"] - 180
        magnitude.semilogx(frequency, gain, color=colour, label=curve["label"])
        phase.semilogx(frequency, angle, color=colour, label=curve["label"])
        magnitude.axvline(ugbw_hz, color=colour, linestyle=":", linewidth=1)
        phase.axvline(ugbw_hz, color=colour, linestyle=":", linewidth=1)
        magnitude.plot([ugbw_hz], [0], "o", color=colour)
        magnitude.annotate(f"UGBW {show(curve['ugbw_khz'])} kHz", (ugbw_hz, 0), textcoords="offset points",
                           xytext=(6, 8 + 14 * curves.index(curve)), color=colour, fontsize=8)
        phase.plot([ugbw_hz, ugbw_hz], [-180, crossing_phase], color=colour, linewidth=2.5)
        phase.annotate(f"PM {show(curve['phase_margin'])} deg", (ugbw_hz, -180), textcoords="offset points",
                       xytext=(-6, 8 + 14 * curves.index(curve)), color=colour, fontsize=8, ha="right")
    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.grid(True, which="both", linewidth=0.3)
    phase.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=8)
    magnitude.set_title("Loop gain of the follower, 10 pF load")
    footer(figure, run)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save_figure(plt, figure, path)


def plot_step(plt, path, data, rise, fall, run):
    time, source, output = data
    figure, axes = plt.subplots(figsize=(8, 4.2))
    microseconds = [value * 1e6 for value in time]
    axes.plot(microseconds, source, color="#888888", label="V(in)")
    axes.plot(microseconds, output, color="#1f4e9c", label="V(out)")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="center right")
    axes.set_title(f"Slew step at {describe(TYPICAL)}: fall {show(fall)} V/ms, rise {show(rise)} V/ms")
    footer(figure, run)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save_figure(plt, figure, path)


def plot_offset(plt, path, samples, sigma, study_title, study, run):
    figure, axes = plt.subplots(figsize=(8, 4.2))
    spread = max(abs(value) for value in samples + [3 * study["sigma"]])
    edges = [-spread + index * 2 * spread / 14 for index in range(15)]
    axes.hist(samples, bins=edges, color="#1f4e9c", edgecolor="white", label=f"{len(samples)} samples")
    width = edges[1] - edges[0]
    grid = [-spread + index * 2 * spread / 200 for index in range(201)]
    density = [len(samples) * width / (study["sigma"] * math.sqrt(2 * math.pi))
               * math.exp(-0.5 * ((value - study["mean"]) / study["sigma"]) ** 2) for value in grid]
    axes.plot(grid, density, color="#c0392b", linestyle="--",
              label=f"normal, mean {show(study['mean'])} mV and sigma {show(study['sigma'])} mV\n"
                    f"of {study['samples']:.0f} samples, {study_title}")
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    axes.set_title(f"Offset at {describe(TYPICAL)}: sigma {show(sigma)} mV over {len(samples)} samples")
    footer(figure, run)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save_figure(plt, figure, path)


# Document
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def write_datasheet(path, parts):
    temporary = path + ".part"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write("\n\n".join(parts) + "\n")
    os.replace(temporary, path)


def main():
    parser = argparse.ArgumentParser(description="datasheet of nakprim_opamp")
    parser.add_argument("--run", required=True, help="signoff's folder of the op-amp's run")
    parser.add_argument("--range-log", required=True, help="log of the range run")
    parser.add_argument("--picture", required=True, help="PNG of the layout")
    parser.add_argument("--study", required=True, help="the mismatch study")
    parser.add_argument("--out", required=True, help="output folder")
    parser.add_argument("--root", default=".", help="the project's root")
    options = parser.parse_args()

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        raise Refusal(f"{sys.executable}: no matplotlib ({error}); Debian's python3-matplotlib provides it")

    # Sign-off run
    report_path = os.path.join(options.run, "report.json")
    values_path = os.path.join(options.run, "spec", "values.csv")
    table_path = os.path.join(options.run, "spec", "table.md")
    report, names = read_report(report_path)
    rows = specification(report_path, names, values_path, read_values(values_path), table_path, read_table(table_path))
    by_name = {row["name"]: row for row in rows}
    for name in ("ugbw", "phase_margin", "offset_sigma", "slew_rise", "slew_fall", "area"):
        if name not in by_name:
            raise Refusal(f"{values_path}: no row {name}")
    check_inputs(report_path, report["inputs"], options.root)
    commit, tree = tree_state(options.root)
    state = f"commit {commit}, {'clean tree' if tree == 'clean' else 'tree with uncommitted changes'}"
    run = f"{RUN_COMMAND}, signoff {report['version']}, {state}"
    named = f"From `{RUN_COMMAND}`, signoff {report['version']}, {state}."

    # Range run
    range_run, settings = read_range_log(options.range_log)
    range_command = range_run["command"]
    range_state = f"commit {range_run['commit']}, " + \
        ("clean tree" if range_run["tree"] == "clean" else "tree with uncommitted changes")
    ranges = range_points(options.range_log, settings, corners_of(rows), options.root)

    # Loop gain at tt and at the least phase margin
    ac_folder = os.path.join(options.run, "spec", "ac")
    least = by_name["phase_margin"]["point"]
    curves = []
    for point, label in ((TYPICAL, describe(TYPICAL)), (least, f"{describe(least)}, least phase margin")):
        path = os.path.join(run_folder(ac_folder, point), "loop_gain.txt")
        data = read_loop_gain(path)
        ugbw_khz = by_name["ugbw"]["points"].get(point)
        margin = by_name["phase_margin"]["points"].get(point)
        if ugbw_khz is None or margin is None:
            raise Refusal(f"{values_path}: no ugbw or phase_margin at {describe(point)}")
        found = crossing(data[0], data[1])
        if found is None or abs(found / (ugbw_khz * 1e3) - 1) > 0.05:
            raise Refusal(f"{path}: the loop gain crosses 0 dB at "
                          f"{'no frequency' if found is None else show(found / 1e3) + ' kHz'}, "
                          f"where {values_path} gives a UGBW of {show(ugbw_khz)} kHz at {describe(point)}")
        curves.append({"label": label, "data": data, "ugbw_khz": ugbw_khz, "phase_margin": margin})
        if point == least:
            break

    # Slew step
    step_path = os.path.join(run_folder(os.path.join(options.run, "spec", "slew"), TYPICAL), "slew_step.txt")
    step = read_step(step_path)

    # Offset samples
    offset = by_name["offset_sigma"]
    match = re.match(r"^tt, sigma of (\d+) samples$", offset["where"])
    if not offset["single"] or not match:
        raise Refusal(f"{values_path}: row offset_sigma is not a sigma of samples at tt: '{offset.get('where')}'")
    samples = offset_samples(os.path.join(options.run, "spec", "offset"), int(match.group(1)))
    sigma = statistics.stdev(samples)
    if abs(sigma - offset["worst"]) > 1e-6 * offset["worst"]:
        raise Refusal(f"{options.run}/spec/offset: the samples give a sigma of {sigma:.6g} mV, "
                      f"where {values_path} gives {offset['worst']:.6g} mV")
    study_title, study = study_figures(options.study)

    # Layout picture
    if not os.path.isfile(options.picture):
        raise Refusal(f"{options.picture}: missing (layout picture, from make pictures)")
    with open(options.picture, "rb") as handle:
        if handle.read(8) != b"\x89PNG\r\n\x1a\n":
            raise Refusal(f"{options.picture}: not a PNG (layout picture)")

    # Pictures
    os.makedirs(options.out, exist_ok=True)
    plot_loop_gain(plt, os.path.join(options.out, "loop_gain.png"), curves, run)
    plot_step(plt, os.path.join(options.out, "slew_step.png"), step,
              by_name["slew_rise"]["points"][TYPICAL], by_name["slew_fall"]["points"][TYPICAL], run)
    plot_offset(plt, os.path.join(options.out, "offset_histogram.png"), samples, sigma, study_title, study, run)
    save_layout(options.picture, os.path.join(options.out, "layout.png"))

    # Text
    parts = ["Generated by `make datasheet` (`scripts/datasheet.py`) from the runs named under Runs. "
             "Do not edit it by hand.",
             f"# {TITLE}",
             "## Design", DESCRIPTION,
             "## Pins",
             f"The ports of `{CELL}` are in the order of the table.",
             table(["pin", "meaning"], [[f"`{pin}`", meaning] for pin, meaning in PINS])]

    corners = corners_of(rows)
    temps = sorted({point[1] for row in rows for point in row.get("points", {})})
    vdds = sorted({point[2] for row in rows for point in row.get("points", {})})
    points = max(len(row.get("points", {})) for row in rows)
    spec_rows = []
    for row in rows:
        unit = row["unit"]
        name = f"`{row['name']}`" + (" (stretch)" if row["stretch"] else "")
        typical = f"{show(row['typical'])} {unit}" + (f", mean of {row['sampled']} samples" if row.get("sampled") else "")
        spec_rows.append([name, row["about"], limit(row), typical,
                          f"{show(row['worst'])} {unit}", row["where"], status(row)])
    sampled = [row for row in rows if row.get("sampled")]
    parts += ["## Specification",
              f"Each row but the offset, the area and any row of mismatch samples is judged at {count(points, 'point')}, "
              f"{'the' if points == len(corners) * len(temps) * len(vdds) else 'out of the'} corners "
              f"{', '.join(corners)} each at {', '.join(f'{value:g}' for value in temps)} C and "
              f"{', '.join(f'{value:g}' for value in vdds)} V. "
              f"The worst value over those points is given with the point where it occurs. The typical value is "
              f"the one at {describe(TYPICAL)}. The offset row is the sigma of {len(samples)} mismatch samples at tt, "
              f"and the area row has one value. "
              + "".join(f"The row `{row['name']}` must hold in every one of {row['sampled']} mismatch samples at tt, "
                        f"and its typical column is their mean. " for row in sampled)
              + f"Stretch rows are measured and printed but gate nothing. {named}",
              table(["row", "what", "limit", f"typical, {describe(TYPICAL)}", "worst", "where", "status"], spec_rows)]

    # Range section
    cm_point, cm_low, cm_high = narrowest(ranges, "cm_low_v", "cm_high_v")
    swing_point, swing_low, swing_high = narrowest(ranges, "swing_low_v", "swing_high_v")
    range_corners = settings["corner"] or corners
    range_rows = []
    for corner in range_corners:
        own = {point: figures for point, figures in ranges.items() if point[0] == corner}
        point, low, high = narrowest(own, "cm_low_v", "cm_high_v")
        swing_at, swing_from, swing_to = narrowest(own, "swing_low_v", "swing_high_v")
        range_rows.append([corner, f"{low:.3f} to {high:.3f} V", f"{point[1]:g} C, {point[2]:g} V",
                           f"{swing_from:.3f} to {swing_to:.3f} V", f"{swing_at[1]:g} C, {swing_at[2]:g} V"])
    to_supply = sum(1 for point, figures in ranges.items() if abs(figures["cm_high_v"] - point[2]) < 1e-9)
    parts += ["## Input common-mode range and output swing",
              "The range bench holds OUT with a servo on INN and reads the DC gain, from the input error to OUT at "
              "1 mHz. The input common-mode range is where the gain stays at 80 dB or more with OUT at 0.55 V, and "
              "the output swing is where it does so with both inputs at 0.55 V. A common-mode range whose gain holds up "
              "to the supply is given with the supply as its upper edge. Only the gain row holds over this range. "
              "Below the common-mode window of the sizing report the bias falls with the common mode, and the "
              "unity-gain frequency falls far under its row, so the op-amp is used inside that window.",
              f"The bench ran at {count(len(range_corners), 'corner')}, each at "
              f"{', '.join(f'{value:g}' for value in settings['temp'])} C and "
              f"{', '.join(f'{value:g}' for value in settings['vdd'])} V, {count(len(ranges), 'point')} in all. "
              f"The narrowest input common-mode range is {cm_low:.3f} to {cm_high:.3f} V at {describe(cm_point)}, "
              f"and the narrowest output swing is {swing_low:.3f} to {swing_high:.3f} V at "
              f"{describe(swing_point)}. The common-mode range holds up to the supply at {to_supply} of the "
              f"{len(ranges)} points. The common mode that holds the gain at every point runs from "
              f"{bound(ranges, 'cm_low_v', max)} to {bound(ranges, 'cm_high_v', min)}, and the output from "
              f"{bound(ranges, 'swing_low_v', max)} to {bound(ranges, 'swing_high_v', min)}. "
              f"The table gives the narrowest of each range at every corner. "
              f"From `{range_command}`, {range_run['version']}, {range_state}.",
              table(["corner", "common-mode range", "at", "output swing", "at"], range_rows)]

    # Figures
    typical_curve = curves[0]
    least_curve = curves[-1]
    parts += ["## Loop gain",
              f"The ac bench holds the op-amp in a follower at 0.55 V with 10 pF on OUT and reads the loop gain from a "
              f"probe in the feedback path. Figure 1 gives it at {describe(TYPICAL)}, where the UGBW is "
              f"{show(typical_curve['ugbw_khz'])} kHz and the phase margin {show(typical_curve['phase_margin'])} "
              f"degrees, and at {describe(least)}, the point of least phase margin, "
              f"{show(least_curve['phase_margin'])} degrees at {show(least_curve['ugbw_khz'])} kHz. The curves are "
              f"those of the coarse sweep, ten points a decade, and the marks are the bench's figures from its fine "
              f"sweep.",
              f"![Figure 1. Loop gain at {describe(TYPICAL)} and at {describe(least)}](loop_gain.png)",
              f"Figure 1. Loop gain and phase. {named}",
              "## Slew",
              f"The slew bench holds the op-amp in an inverting stage of gain -1 around 0.55 V with 10 pF on OUT. The "
              f"input steps by 0.2 V, so OUT steps 0.2 V down and back. At {describe(TYPICAL)} the falling edge "
              f"slews at {show(by_name['slew_fall']['points'][TYPICAL])} V/ms and the rising edge at "
              f"{show(by_name['slew_rise']['points'][TYPICAL])} V/ms, from 10 to 90 % of the step. The bench's "
              "feedback is an ideal source that doesn't load OUT. In a follower OUT also carries the gate capacitance "
              "on INN, so the rising edge is slower and misses its stretch row.",
              "![Figure 2. Slew step](slew_step.png)",
              f"Figure 2. Slew step at {describe(TYPICAL)}. {named}",
              "## Offset",
              f"The offset bench reads V(OUT) - V(INP) of a follower at 0.55 V. The {len(samples)} mismatch samples "
              f"of the `offset_sigma` row at tt have a sigma of {show(sigma)} mV and a mean of "
              f"{show(statistics.mean(samples))} mV. *{study_title}*, section Input offset, gives a sigma of "
              f"{show(study['sigma'])} mV from {study['samples']:.0f} samples of the same bench, drawn "
              f"as the dashed curve.",
              "![Figure 3. Offset histogram](offset_histogram.png)",
              f"Figure 3. Offset of {len(samples)} samples at tt. {named}",
              "## Layout",
              f"The layout's bounding box takes {show(by_name['area']['worst'])} um2, which "
              f"{'meets' if by_name['area']['met'] else 'misses'} the `area` row, {limit(by_name['area'])}.",
              "![Figure 4. Layout](layout.png)",
              f"Figure 4. Layout of `{CELL}`, drawn by `make pictures` from the GDS at {state}. The area is from "
              f"`{RUN_COMMAND}`, signoff {report['version']}."]

    parts += ["## Not simulated",
              "No bench covers the following, so the datasheet makes no claim about them.",
              "\n".join(f"- {item}" for item in NOT_SIMULATED)]

    parts += ["## Runs",
              f"signoff's report holds no commit, so the sign-off run is named by the commit of the tree when the "
              f"datasheet was made, and every input that `{report_path}` lists matched that tree by its SHA-256. "
              f"The range run is named by the commit that `make datasheet` found when it started the run.",
              table(["run", "command", "signoff", "commit", "tree"],
                    [["sign-off", f"`{RUN_COMMAND}`", report["version"], commit, tree],
                     ["range", f"`{range_command}`", range_run["version"].replace("signoff ", ""), range_run["commit"],
                      range_run["tree"]]])]

    write_datasheet(os.path.join(options.out, f"{CELL}.md"), parts)
    print(f"datasheet: wrote {os.path.join(options.out, CELL + '.md')}")


if __name__ == "__main__":
    try:
        main()
    except Refusal as error:
        sys.exit(f"datasheet: {error}")
