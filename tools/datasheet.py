"""Dual memory datasheet"""

# Run as: python tools/datasheet.py [--run FOLDER] [--record FILE] [--output FILE] ...
# make datasheet runs it with the defaults below, after make pictures.
import argparse
import csv
import fnmatch
import hashlib
import json
import math
import re
import shutil
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from baymem import decks, netlist  # noqa: E402

CELL = "dual_memory"
COMMAND = "make datasheet"
SCRIPT = "tools/datasheet.py"

# Inputs and outputs of make datasheet
RUN = ROOT / "build" / "signoff" / CELL
RECORD = ROOT / "build" / "logs" / f"signoff_{CELL}.commit"
CONFIG = ROOT / "signoff" / f"{CELL}.toml"
PENDING = ROOT / "signoff" / "pending"
LAYOUT_PICTURE = ROOT / "build" / "pictures" / f"{CELL}.png"
OUTPUT = ROOT / "doc" / f"{CELL}_datasheet.rst"
PICTURES = ROOT / "doc" / "pictures"

# Files that signoff leaves for datasheets
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_MEASURED = "not measured"

# Figures of the pictures, as the benches print them
SIGNALS_NA = (0, 50, 100, 150, 200)
FRAMES_US = (2, 5, 10, 20)

# Temperatures at which the issue asks for the offset against frame time
FRAME_TIME_TEMPERATURES = (27, 60)
TRANSFER_BENCH = "cds"
FRAME_TIME_BENCH = "frame_time"
CDS_TEN_MICROSECONDS = "offset_high_na"

# Agreement of the frame_time bench's 10 us offset with the cds bench's, in nA plus a share
# of the larger magnitude of the two, so that neither bench is taken as the reference
AGREEMENT_NA = 0.1
AGREEMENT_SHARE = 0.05

# Ports of the plan, each with its direction and what it carries
PORTS = {
    "vss": ("supply", "ground, the substrate ring, the storage capacitors' bottom plates and the memory sources"),
    "iin": ("input", "sensor current, 1.0 to 1.2 uA (a 1 uA pedestal and up to 200 nA of signal), into the cell"),
    "col": ("output", "column line, held at vref (0.40 V) by the column end while a cell is read"),
    "vcas": ("bias", "cascode gate line, from one cascode_bias per column that you feed with {bias} from the "
                     "supply, the only reference current at which the rows of this sheet were measured"),
    "samp_a": ("clock", "T-switch of cell A, closed while high"),
    "samp_a_n": ("clock", "dummy switch of cell A, the complement of samp_a"),
    "samp_b": ("clock", "T-switch of cell B, closed while high"),
    "samp_b_n": ("clock", "dummy switch of cell B, the complement of samp_b"),
    "in_a": ("clock", "input switch of cell A"),
    "in_b": ("clock", "input switch of cell B"),
    "read_a": ("clock", "read switch of cell A, onto col"),
    "read_b": ("clock", "read switch of cell B, onto col"),
    "park": ("clock", "steers the input into the replica of the memory while neither cell samples"),
}

# Width of the sheet's source lines
WIDTH = 100

# Picture size in inches at 100 dots an inch
PICTURE_SIZE = (7.2, 3.6)
PICTURE_DPI = 100

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class DatasheetError(RuntimeError):
    """An input that the datasheet cannot be made from."""


def progress(message):
    print(f"datasheet: {message}", flush=True)


def read_text(path, what):
    """Text of a file that must exist."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} {path} is missing")
    return path.read_text()


# Commit record of make signoff


def read_record(path, report):
    """Commit of a clean run, from the record that make signoff writes beside its log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no commit record {path}: run make signoff, which writes the commit beside its log")
    fields = {}
    changes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        key, _, value = line.partition(" ")
        if key == "changed":
            changes.append(value.strip())
        elif key in ("commit", "tree", "report") and key not in fields and value:
            fields[key] = value.strip()
        else:
            raise DatasheetError(f"{path} line {number} is garbled: {line!r}")

    # Check that the record names one commit of a clean tree
    commit = fields.get("commit", "")
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise DatasheetError(f"{path} names no commit ({commit or 'none'}), so the run cannot be named")
    if fields.get("tree") != "clean":
        listed = ", ".join(changes) or "none listed"
        raise DatasheetError(f"the run at {commit[:12]} started from a dirty tree ({listed}); "
                             f"commit the changes and run make signoff again")

    # Check that the record belongs to this run's report
    if "report" not in fields:
        raise DatasheetError(f"{path} has no report line: the run did not end with SIGNOFF PASS or OPEN "
                             f"under make signoff")
    digest = hashlib.sha256(Path(report).read_bytes()).hexdigest()
    if digest != fields["report"]:
        raise DatasheetError(f"{report} is not the report that {path} records; "
                             f"the run was replaced after make signoff")
    return commit


def verdict_line(report):
    """signoff's verdict with the checks under each status, from report.json."""
    try:
        verdict = report["verdict"]
        name = report["name"]
        statuses = {check: details["status"] for check, details in report["checks"].items()}
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"report.json lacks the verdict or the checks ({error})") from None
    words = {"pass": "passed", "fail": "failed", "n/a": "not applicable"}
    groups = []
    for status in dict.fromkeys(statuses.values()):
        checks = [check for check, found in statuses.items() if found == status]
        groups.append(f"{words.get(status, status)} {', '.join(checks)}")
    return f"SIGNOFF {verdict} {name}: " + "; ".join(groups)


# Configuration and pending list


def read_config(path, root):
    """Corners, rows and cells of a signoff configuration and the files it includes.

    Rows of an included file are the locked specification's binding rows, and the
    configuration's own are design rows, unless either is a stretch row.
    """
    path = Path(path)
    try:
        config = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    for row in config.get("spec", []):
        row["kind"] = "design"
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        try:
            included = tomllib.loads(read_text(Path(root) / name, "included configuration"))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{name} cannot be read: {error}") from None
        for row in included.get("spec", []):
            row["kind"] = "binding"
        for key in ("corner", "spec"):
            config[key] = included.get(key, []) + config.get(key, [])
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path} and its includes give no corners or no rows")
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path} or its includes hold a row without a name or a figure: {row}")
        if row.get("stretch"):
            row["kind"] = "stretch"
    cells = config.get("library", {}).get("cells", [])
    return corners, rows, cells


def read_pending(path):
    """Keys and reasons of the pending list."""
    entries = []
    for line in read_text(path, "pending list").splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


def pending_reason(entries, row):
    """Reason that the pending list gives for a row of the cell."""
    item = f"{CELL}:spec:{row}"
    for key, reason in entries:
        if fnmatch.fnmatchcase(item, key):
            return reason
    return None


# Tables of the run


def read_table(path, rows):
    """Limit, unit and status of each row in table.md, keyed by row name through its about text."""
    names = {row.get("about", ""): row["name"] for row in rows}
    lines = read_text(path, "table").splitlines()
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if header != TABLE_HEADER:
        raise DatasheetError(f"{path} line 1 is not the header {' | '.join(TABLE_HEADER)}: {lines[0]!r}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1].strip()):
        raise DatasheetError(f"{path} line 2 is garbled: {lines[1]!r}")

    # Read each row and find its name
    table = {}
    for number, line in enumerate(lines[2:], 3):
        text = line.strip()
        if not text:
            continue
        cells = [cell.strip() for cell in text.strip("|").split("|")]
        if not (text.startswith("|") and text.endswith("|")) or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {number} is garbled: {line!r}")
        entry = dict(zip(TABLE_HEADER, cells))
        if not entry["Status"] or not entry["Limit"]:
            raise DatasheetError(f"{path} line {number} has no limit or no status: {line!r}")
        name = names.get(entry["Row"])
        if name is None:
            raise DatasheetError(f"{path} line {number} is no row of the configuration: {entry['Row']!r}")
        if name in table:
            raise DatasheetError(f"{path} line {number} repeats row {name}")
        table[name] = entry
    missing = [row["name"] for row in rows if row["name"] not in table]
    if missing:
        raise DatasheetError(f"{path} lacks rows {', '.join(missing)}")
    return table


# A row that every Monte Carlo sample must hold gives one line a sample, "tt sample 7"
SAMPLE = re.compile(r"(\S+) sample (\d+)")


def layout_rows(rows, cells):
    """Rows whose figure is one of the layout, the same at every corner."""
    return {row["name"] for row in rows if row["figure"].split(".")[0] in cells}


def read_values(path, rows, corners, cells):
    """Value of each row at each corner, or at no corner for a layout figure, from values.csv."""
    known = {row["name"] for row in rows}
    layout = layout_rows(rows, cells)
    corner_names = [corner["name"] for corner in corners]
    text = read_text(path, "values")
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path} line 1 is not the header {','.join(VALUES_HEADER)}: {header}")
    values = {}
    samples = {}
    for fields in reader:
        number = reader.line_num
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number} is garbled: {','.join(fields)!r}")
        row, where, value, unit, _ = fields
        if row not in known:
            raise DatasheetError(f"{path} line {number} names no row of the configuration: {row!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number} has no number for {row}: {value!r}") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path} line {number} has no finite value for {row}: {value!r}")

        # Take the corner from the start of where, or no corner for a figure of the layout
        place = where.split(",")[0].strip()
        sample = SAMPLE.fullmatch(place)
        if sample:
            place = sample.group(1)
        corner = place if place in corner_names else None
        if corner is None and (row not in layout or not where):
            raise DatasheetError(f"{path} line {number} names no corner of the configuration: {where!r}")

        # Keep the worst sample of a row that every sample must hold
        entry = values.setdefault(row, {})
        if sample:
            spec = next(item for item in rows if item["name"] == row)
            if not spec.get("samples") or spec.get("statistic"):
                raise DatasheetError(f"{path} line {number} gives a sample of {row}, which holds no sample on its own")
            index = int(sample.group(2))
            seen = samples.setdefault((row, corner), set())
            if index in seen:
                raise DatasheetError(f"{path} line {number} repeats {row} at {where}")
            seen.add(index)
            if corner in entry:
                worse = max if "max" in spec else min
                number_value = worse(number_value, entry[corner][0])
            entry[corner] = (number_value, unit)
            continue
        if corner in entry:
            raise DatasheetError(f"{path} line {number} repeats {row} at {corner or where}")
        entry[corner] = (number_value, unit)
    return values


def results(rows, corners, cells, table, values, pending):
    """Every row of the run with its limit, unit, value at each corner and status."""
    corner_names = [corner["name"] for corner in corners]
    found = []
    for row in rows:
        name = row["name"]
        entry = table[name]
        status = entry["Status"]
        measured = values.get(name, {})

        # Name the pending reason of a row that was not measured
        if status == NOT_MEASURED:
            reason = pending_reason(pending, name)
            if reason is None:
                raise DatasheetError(f"row {name} is not measured and the pending list gives no reason for it")
            found.append({"name": name, "kind": row["kind"], "about": row.get("about", ""),
                          "limit": entry["Limit"], "unit": entry["Unit"], "values": {}, "status": status,
                          "pending": reason})
            continue

        # Check that a measured row has a value at each of its corners, or one for the layout
        if name in layout_rows(rows, cells):
            if set(measured) != {None}:
                raise DatasheetError(f"row {name} is a figure of the layout and needs one value, "
                                     f"values.csv gives {sorted(str(key) for key in measured) or 'none'}")
            row_values = {corner: measured[None][0] for corner in corner_names}
        else:
            wanted = row.get("corners", corner_names)
            missing = [corner for corner in wanted if corner not in measured]
            if missing:
                raise DatasheetError(f"row {name} is measured ({status}) but values.csv has no value "
                                     f"at {', '.join(missing)}")
            row_values = {corner: measured[corner][0] for corner in wanted}
        units = {unit for _, unit in measured.values()}
        if units != {entry["Unit"]}:
            raise DatasheetError(f"row {name} has unit {entry['Unit']!r} in table.md and "
                                 f"{', '.join(sorted(units))} in values.csv")
        found.append({"name": name, "kind": row["kind"], "about": row.get("about", ""), "limit": entry["Limit"],
                      "unit": entry["Unit"], "values": row_values, "status": status, "pending": None})
    return found


# Bench logs of the run


def bench_figures(run, bench, corner, names):
    """Figures that a bench printed at a corner, each printed once."""
    path = Path(run) / "spec" / bench / corner / "run.log"
    printed = {}
    for line in read_text(path, f"{bench} log at {corner}").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            printed.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in names:
        if name not in printed:
            raise DatasheetError(f"{path} prints no {name}")
        if len(printed[name]) > 1:
            raise DatasheetError(f"{path} prints {name} {len(printed[name])} times")
        try:
            figures[name] = float(printed[name][0])
        except ValueError:
            raise DatasheetError(f"{path} prints {name} as {printed[name][0]!r}, no number") from None
        if not math.isfinite(figures[name]):
            raise DatasheetError(f"{path} prints {name} as {printed[name][0]!r}, no finite number")
    return figures


def check_agreement(corner, frame_time, cds):
    """Refuse a 10 us frame time offset that differs from the cds bench's at the same corner."""
    limit = AGREEMENT_NA + AGREEMENT_SHARE * max(abs(frame_time), abs(cds))
    difference = abs(frame_time - cds)
    if difference > limit:
        raise DatasheetError(f"at {corner} the frame_time bench's 10 us offset, {frame_time:.4f} nA, and the cds "
                             f"bench's {CDS_TEN_MICROSECONDS}, {cds:.4f} nA, differ by {difference:.4f} nA, "
                             f"more than 0.1 nA plus 5 % ({limit:.4f} nA)")
    return difference


# Timing of the nominal frame, from the deck that the run simulated


def spice_value(text, params):
    """Value of a SPICE number or a braced expression of earlier parameters."""
    try:
        return decks.spice_value(text, params)
    except decks.DeckError as error:
        raise DatasheetError(str(error)) from None


def deck_params(text):
    """Every .param of a deck, in order."""
    try:
        return decks.parameters(text)
    except decks.DeckError as error:
        raise DatasheetError(str(error)) from None


def source_edges(text, source, params):
    """Start, length and direction of each edge of a PWL source in a deck."""
    match = re.search(rf"(?im)^{source}\s+\S+\s+\S+\s+PWL\((.*)\)\s*$", text)
    if not match:
        raise DatasheetError(f"the deck has no PWL source {source}")
    tokens = re.findall(r"\{[^}]*\}|[^\s{}]+", match.group(1))
    if len(tokens) % 2:
        raise DatasheetError(f"source {source} has an odd number of PWL values")
    points = [(spice_value(tokens[index], params), spice_value(tokens[index + 1], params))
              for index in range(0, len(tokens), 2)]
    edges = []
    for (start, before), (end, after) in zip(points, points[1:]):
        if after != before:
            edges.append((start, end - start, "rise" if after > before else "fall"))
    return edges


def next_edge(edges, direction, after, source):
    """First edge of a direction that starts at or after a time."""
    for start, length, kind in edges:
        if kind == direction and start >= after - 1e-15:
            return start, length
    raise DatasheetError(f"source {source} has no {direction} after {after * 1e6:.3f} us")


def last_edge(edges, direction, before, source):
    """Last edge of a direction that starts at or before a time."""
    chosen = None
    for start, length, kind in edges:
        if kind == direction and start <= before + 1e-15:
            chosen = (start, length)
    if chosen is None:
        raise DatasheetError(f"source {source} has no {direction} before {before * 1e6:.3f} us")
    return chosen


def frame_timing(deck_path):
    """Phases of the nominal frame, A sampled first, from the parameters and sources of a run's deck."""
    text = read_text(deck_path, "cds deck of the run")
    params = deck_params(text)
    for name in ("t0", "frame", "window", "sample_a", "sample_b", "reading_a", "reading_b"):
        if name not in params:
            raise DatasheetError(f"{deck_path} has no .param {name}")
    edges = {source: source_edges(text, source, params)
             for source in ("Vsamp_a", "Vsamp_b", "Vin_a", "Vin_b", "Vread_a", "Vread_b", "Vpark")}
    t0 = params["t0"]

    # Read the reference current that feeds cascode_bias
    match = re.search(r"(?im)^Ibias\s+\S+\s+vcas\s+(\S+)\s*$", text)
    if not match:
        raise DatasheetError(f"{deck_path} has no current source Ibias into vcas")
    bias = spice_value(match.group(1), params)
    if not bias > 0:
        raise DatasheetError(f"{deck_path} feeds cascode_bias with {bias:g} A, not a current into vcas")

    # Find each sample's window and the make-before-break of its input switch and park
    phases = []
    for cell, sample in (("a", params["sample_a"]), ("b", params["sample_b"])):
        closing, edge = next_edge(edges[f"Vsamp_{cell}"], "rise", sample, f"Vsamp_{cell}")
        opening, fall = next_edge(edges[f"Vsamp_{cell}"], "fall", closing, f"Vsamp_{cell}")
        input_on, input_edge = last_edge(edges[f"Vin_{cell}"], "rise", closing, f"Vin_{cell}")
        input_off, _ = next_edge(edges[f"Vin_{cell}"], "fall", opening, f"Vin_{cell}")
        park_off, _ = next_edge(edges["Vpark"], "fall", input_on, "Vpark")
        park_on, park_edge = next_edge(edges["Vpark"], "rise", park_off, "Vpark")

        # Check the order of the edges that the sheet states
        if park_off < input_on + input_edge - 1e-15:
            raise DatasheetError(f"park opens at {time_text(park_off - closing)} into the sample of cell "
                                 f"{cell.upper()}, before in_{cell} has closed at "
                                 f"{time_text(input_on + input_edge - closing)}")
        if park_on < opening + fall - 1e-15:
            raise DatasheetError(f"park closes at {time_text(park_on - closing)} into the sample of cell "
                                 f"{cell.upper()}, before samp_{cell} has opened at "
                                 f"{time_text(opening + fall - closing)}")
        if input_off < park_on + park_edge - 1e-15:
            raise DatasheetError(f"in_{cell} opens at {time_text(input_off - closing)} into its sample, before park "
                                 f"has closed at {time_text(park_on + park_edge - closing)}")
        phases.append({"kind": "sample", "cell": cell, "start": closing - t0, "length": opening - closing,
                       "before": park_off - input_on, "park": park_on - closing, "input": input_off - closing,
                       "edge": edge})
    for cell, reading in (("a", params["reading_a"]), ("b", params["reading_b"])):
        start, edge = next_edge(edges[f"Vread_{cell}"], "rise", reading, f"Vread_{cell}")
        end, _ = next_edge(edges[f"Vread_{cell}"], "fall", start, f"Vread_{cell}")
        phases.append({"kind": "read", "cell": cell, "start": start - t0, "length": end - start, "edge": edge})
    phases.sort(key=lambda phase: phase["start"])
    return {"frame": params["frame"], "window": params["window"], "phases": phases, "bias": bias}


def current_text(amperes):
    """A current in uA, to the picoampere."""
    return f"{round(amperes * 1e12) / 1e6:g} uA"


def time_text(seconds):
    """A time in ns below 1 us and in us above, to the picosecond."""
    picoseconds = round(seconds * 1e12)
    if abs(picoseconds) >= 1e6:
        return f"{picoseconds / 1e6:g} us"
    return f"{picoseconds / 1e3:g} ns"


# Ports


def netlist_ports(path):
    """Ports of the cell in the order of its .subckt line."""
    read_text(path, "netlist of the run")
    try:
        return netlist.subckt_ports(path, CELL)
    except ValueError as error:
        raise DatasheetError(str(error)) from None


# Pictures


def corner_label(corner):
    return f"{corner['name']} ({corner['process']}, {corner['temp']:g} C, {corner['vdd']:g} V)"


def corner_at(corners, temperature):
    """The corner that runs at a temperature."""
    for corner in corners:
        if corner["temp"] == temperature:
            return corner
    raise DatasheetError(f"no corner of the configuration runs at {temperature:g} C")


def sign_picture(figure, source):
    """Name the run above the picture, so that the PNG alone says where it comes from."""
    figure.suptitle(source, x=0.99, ha="right", fontsize=7, color="0.4")


def save_picture(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=PICTURE_DPI, metadata={"Software": None})
    pyplot.close(figure)
    progress(f"wrote {path}")


def transfer_picture(path, corners, transfer, source):
    """CDS output against signal at each corner, with its departure from the signal beside it."""
    figure, (whole, departure) = pyplot.subplots(1, 2, figsize=PICTURE_SIZE, constrained_layout=True)
    for corner in corners:
        outputs = [transfer[corner["name"]][f"transfer_{signal}_na"] for signal in SIGNALS_NA]
        whole.plot(SIGNALS_NA, outputs, marker="o", label=corner_label(corner))
        departure.plot(SIGNALS_NA, [output - signal for output, signal in zip(outputs, SIGNALS_NA)], marker="o")
    departure.axhline(0, color="0.5", linewidth=0.8)
    whole.set_xlabel("signal on the 1 uA pedestal (nA)")
    whole.set_ylabel("CDS output (nA)")
    whole.legend(fontsize=7)
    departure.set_xlabel("signal on the 1 uA pedestal (nA)")
    departure.set_ylabel("CDS output less signal (nA)")
    for axes in (whole, departure):
        axes.grid(True, color="0.85")
    sign_picture(figure, source)
    save_picture(figure, path)


def frame_time_picture(path, corners, offsets, source):
    """Offset against frame time at each corner."""
    figure, axes = pyplot.subplots(figsize=PICTURE_SIZE, constrained_layout=True)
    for corner in corners:
        axes.plot(FRAMES_US, [offsets[corner["name"]][f"offset_{frame}us_na"] for frame in FRAMES_US],
                  marker="o", label=corner_label(corner))
    axes.set_xlabel("frame time (us)")
    axes.set_ylabel("offset at equal input, B minus A (nA)")
    axes.set_xticks(FRAMES_US)
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.grid(True, color="0.85")
    axes.legend(fontsize=7)
    sign_picture(figure, source)
    save_picture(figure, path)


def copy_layout_picture(source, path):
    data = Path(source).read_bytes() if Path(source).is_file() else b""
    if not data.startswith(b"\x89PNG\r\n\x1a\n"):
        raise DatasheetError(f"layout picture {source} is missing or no PNG: run make pictures")
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, path)
    progress(f"wrote {path} from {source}")


# reStructuredText


def escape(text):
    """Text with the characters that reStructuredText reads as markup escaped.

    A cell of punctuation alone, such as a unit of %, would read as a title's underline.
    """
    text = re.sub(r"([\\`*|])", r"\\\1", text)
    text = re.sub(r"_(?!\w)", r"\\_", text)
    if re.fullmatch(r"[^\w\s]+", text):
        text = "\\" + text
    return text


def number_text(value):
    return f"{value:.5g}"


def list_table(widths, header, body):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        for index, cell in enumerate(cells):
            mark = "* -" if index == 0 else "  -"
            lines.append(f"   {mark} {cell}" if cell else f"   {mark}")
    return lines


def paragraph(text, indent=""):
    """A paragraph wrapped to the width of the sheet's source."""
    return textwrap.wrap(text, WIDTH, initial_indent=indent, subsequent_indent=indent,
                         break_long_words=False, break_on_hyphens=False)


def picture_lines(file_name, alternative, caption):
    return [f".. figure:: pictures/{file_name}", "   :width: 100%", f"   :alt: {alternative}", ""] + \
        paragraph(caption, "   ") + [""]


def write_rst(path, design, ports, timing, run, rows, corners, agreement):
    corner_names = [corner["name"] for corner in corners]
    source = f"``signoff run signoff/{CELL}.toml`` at commit ``{run['commit']}``"
    lines = [
        f".. Generated by {COMMAND} ({SCRIPT}) from the signoff run in build/signoff/{CELL}",
        f"   and its commit record. Do not edit this file by hand: change the design or {SCRIPT}",
        f"   and run {COMMAND} again.",
        "",
        "Dual memory datasheet",
        "=====================",
        "",
    ]
    lines += paragraph(design) + [""]

    # Ports
    lines += ["Ports", "-----", ""]
    lines += paragraph(f"The ports stand in the order of the ``.subckt`` line of ``{CELL}``. You drive every "
                       "clock from 0 to vdd from row drivers outside the pixel, and the cell has no supply port "
                       "of its own.") + [""]
    lines += list_table((16, 12, 72), ["port", "direction", "what it carries"],
                        [[f"``{port}``", PORTS[port][0],
                          escape(PORTS[port][1].format(bias=current_text(timing["bias"])))] for port in ports])
    lines += [""]

    # Timing
    lines += ["Timing", "------", ""]
    lines += paragraph(f"You run the cell in a frame of {time_text(timing['frame'])}. Each frame samples one "
                       "cell and reads both, so at every read one sample is one frame older than the other. The "
                       "table gives one frame with cell A sampled first, as the benches set it in their "
                       "``.param`` lines and clock sources. In the next frame the cells change places, and the "
                       "reads follow the sampling order. Times count from the start of the first sample.") + [""]
    body = []
    for index, phase in enumerate(timing["phases"]):
        cell = phase["cell"]
        order = "first" if index in (0, 2) else "second"
        if phase["kind"] == "sample":
            what = (f"``samp_{cell}`` high and ``samp_{cell}_n`` low. ``in_{cell}`` closes "
                    f"{time_text(phase['before'])} before ``park`` opens. Counted from the start of this row, "
                    f"``samp_{cell}`` falls at {time_text(phase['length'])}, ``park`` closes at "
                    f"{time_text(phase['park'])} and ``in_{cell}`` opens at {time_text(phase['input'])} "
                    "(make-before-break).")
        else:
            what = f"``read_{cell}`` high, and cell {cell.upper()} draws its held current from ``col``."
        body.append([f"{order} {phase['kind']}, cell {cell.upper()}", time_text(phase["start"]),
                     time_text(phase["length"]), what])
    body.append(["otherwise", "", "", "``park`` high, and the input current flows into the replica."])
    lines += list_table((20, 12, 12, 56), ["phase", "starts", "lasts", "clocks"], body)
    edges = sorted({time_text(phase["edge"]) for phase in timing["phases"]})
    lines += ["", f"Every clock edge of these phases takes {' or '.join(edges)}.", ""]
    lines += paragraph("``park`` closes only after the sampling cell's ``samp_x`` has opened, and every figure "
                       "of this sheet and the model card ``models/dual_memory_model.sp`` hold for this "
                       "timing.") + [""]

    # Results
    lines += ["Results", "-------", ""]
    lines += paragraph(f"The figures come from {source} on a clean tree, which ended with this verdict.") + [""]
    lines += [f"``{run['verdict']}``", ""]
    lines += paragraph("Binding rows come from the locked specification and must hold at every corner on the "
                       "extracted R-C netlist. Design rows are the project's own and hold in the same way, and "
                       "stretch rows gate nothing. A row of the layout has one value, the same at every corner. "
                       "A row that no bench measures yet gives its reason from ``signoff/pending``. The corners "
                       "are " + ", ".join(corner_label(corner) for corner in corners) + ".") + [""]
    body = []
    for row in rows:
        cells = [f"``{row['name']}``", row["kind"], escape(row["about"]), escape(row["limit"]), escape(row["unit"])]
        cells += [number_text(row["values"][name]) if name in row["values"] else "" for name in corner_names]
        status = row["status"]
        if row["pending"]:
            status = f"{status}, pending ({row['pending']})"
        cells.append(escape(status))
        body.append(cells)
    lines += list_table((12, 7, 28, 9, 5) + (7,) * len(corner_names) + (16,),
                        ["row", "kind", "about", "limit", "unit"] + corner_names + ["status"], body)
    lines += [""]

    # Pictures
    asked = [corner_at(corners, temperature) for temperature in FRAME_TIME_TEMPERATURES]
    others = [corner for corner in corners if corner not in asked]
    lines += ["Pictures", "--------", ""]
    lines += picture_lines(f"{CELL}_layout.png", f"Layout of {CELL}",
                           f"Layout of ``{CELL}``, drawn by ``make pictures`` (``tools/picture.py``) from the "
                           f"checkout that made this sheet. The area rows above come from {source}.")
    lines += picture_lines(f"{CELL}_transfer.png", "CDS transfer curve at each corner",
                           "CDS output of the cds bench at signals of 0 to 200 nA on the 1 uA pedestal, cell A "
                           "sampled first and B one frame later, at each corner (left), and the output less the "
                           f"signal (right). From {source}.")
    lines += picture_lines(
        f"{CELL}_frame_time.png", "Offset against frame time",
        "Offset at equal input, B minus A, with the sensor at 1.2 uA and cell A sampled first, against the "
        "frame time, from the frame_time bench. The offset is asked at "
        + " and ".join(f"{temperature:g} C" for temperature in FRAME_TIME_TEMPERATURES)
        + ". The signoff corners are what the run has, so the picture shows "
        + " and ".join(corner_label(corner) for corner in asked)
        + " for them, each at its own process and supply, with "
        + " and ".join(corner_label(corner) for corner in others)
        + " beside them. At 10 us the bench repeats the cds bench's run at 1.2 uA, and the two differ by "
        f"{max(agreement.values()):.4f} nA at most, where {SCRIPT} allows 0.1 nA plus 5 %. From {source}.")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    progress(f"wrote {path}")


def design_paragraph(area, frame):
    return (f"``{CELL}`` is the in-pixel dual current memory of a monolithic particle sensor. Two "
            "second-generation switched-current copiers, A and B, each hold one sample of the sensor current as "
            "the gate voltage of an NMOS memory transistor on a MIM storage capacitor. The column end reads both "
            f"samples, taken one {time_text(frame)} frame apart, and subtracts them (correlated double "
            "sampling). Each copier samples through a T-switch with a half-size dummy, a cascode shared by "
            "sampling and read holds the memory's drain still, and a park switch steers the input into a "
            "replica of the memory while neither copier samples. The cell holds only NMOS devices inside one "
            f"p+ guard ring, and its layout measures {area:.2f} um2. One ``cascode_bias`` a column sets the "
            "cascode line ``vcas``.")


# Whole sheet


def make(run=RUN, record=RECORD, config=CONFIG, pending=PENDING, layout=LAYOUT_PICTURE, output=OUTPUT,
         pictures=PICTURES, root=ROOT):
    """Check every input of the run, then write the datasheet and its pictures."""
    run = Path(run)
    pictures = Path(pictures)
    progress(f"reading the signoff run in {run}")

    # Name the run
    report_path = run / "report.json"
    try:
        report = json.loads(read_text(report_path, "report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path} cannot be read: {error}") from None
    commit = read_record(record, report_path)
    verdict = verdict_line(report)
    progress(f"run at commit {commit}, {verdict}")

    # Read the configuration, the pending list and the run's tables
    corners, rows, cells = read_config(config, root)
    table = read_table(run / "spec" / "table.md", rows)
    values = read_values(run / "spec" / "values.csv", rows, corners, cells)
    found = results(rows, corners, cells, table, values, read_pending(pending))
    progress(f"{len(found)} rows, {sum(1 for row in found if row['values'])} of them measured")

    # Read the transfer points and the frame time offsets at each corner
    transfer = {}
    offsets = {}
    agreement = {}
    for corner in corners:
        name = corner["name"]
        names = [f"transfer_{signal}_na" for signal in SIGNALS_NA] + [CDS_TEN_MICROSECONDS]
        transfer[name] = bench_figures(run, TRANSFER_BENCH, name, names)
        offsets[name] = bench_figures(run, FRAME_TIME_BENCH, name, [f"offset_{frame}us_na" for frame in FRAMES_US])

        # Check that the 10 us point agrees with the cds bench's
        agreement[name] = check_agreement(name, offsets[name]["offset_10us_na"], transfer[name][CDS_TEN_MICROSECONDS])
        progress(f"{name}: frame_time at 10 us {offsets[name]['offset_10us_na']:.4f} nA, cds "
                 f"{transfer[name][CDS_TEN_MICROSECONDS]:.4f} nA, {agreement[name]:.4f} nA apart")

    # Read the ports, the timing and the area
    ports = netlist_ports(run / "netlists" / f"{CELL}.spice")
    if set(ports) != set(PORTS) or len(ports) != len(PORTS):
        raise DatasheetError(f"ports of the netlist ({' '.join(ports)}) are not the plan's "
                             f"({' '.join(PORTS)})")
    timing = frame_timing(run / "spec" / TRANSFER_BENCH / corners[0]["name"] / "run.sp")
    area = report.get("figures", {}).get(f"{CELL}.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"{report_path} has no figure {CELL}.area_um2")

    # Draw the pictures, then write the sheet
    source = f"signoff run signoff/{CELL}.toml at {commit[:12]}"
    copy_layout_picture(layout, pictures / f"{CELL}_layout.png")
    transfer_picture(pictures / f"{CELL}_transfer.png", corners, transfer, source)
    frame_time_picture(pictures / f"{CELL}_frame_time.png", corners, offsets, source)
    write_rst(output, design_paragraph(area, timing["frame"]), ports, timing, {"commit": commit, "verdict": verdict}, found,
              corners, agreement)
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet of the dual memory from a signoff run.")
    parser.add_argument("--run", default=RUN, type=Path, help="signoff's folder of the run")
    parser.add_argument("--record", default=RECORD, type=Path, help="commit record that make signoff writes")
    parser.add_argument("--config", default=CONFIG, type=Path, help="signoff configuration of the run")
    parser.add_argument("--pending", default=PENDING, type=Path, help="pending list")
    parser.add_argument("--layout", default=LAYOUT_PICTURE, type=Path, help="layout picture of make pictures")
    parser.add_argument("--output", default=OUTPUT, type=Path, help="datasheet to write")
    parser.add_argument("--pictures", default=PICTURES, type=Path, help="folder of the datasheet's pictures")
    options = parser.parse_args(arguments)
    try:
        make(options.run, options.record, options.config, options.pending, options.layout, options.output,
             options.pictures)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
