"""Datasheet generator tests"""

import csv
import hashlib
import importlib.util
import re
import shutil
import tomllib
from pathlib import Path

import numpy
import pytest
from matplotlib import image

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

# A signoff run cut down to what the datasheet reads, with its commit record, its
# configuration and the pending list's rows of the cell (see CASE / "README")
CASE = ROOT / "tests" / "cases" / "datasheet"
COMMITTED = ROOT / "doc" / "dual_memory_datasheet.rst"
CORNERS = ("tt", "ss_cold", "ff_hot")


def progress(message):
    print(message, flush=True)


@pytest.fixture
def case(tmp_path):
    """A copy of the good case and a layout picture, with the paths that make takes."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    layout = tmp_path / "layout.png"
    image.imsave(layout, numpy.zeros((6, 8, 3)))
    return {
        "run": folder / "run",
        "record": folder / "signoff_dual_memory.commit",
        "config": folder / "dual_memory.toml",
        "pending": folder / "pending",
        "layout": layout,
        "output": tmp_path / "doc" / "dual_memory_datasheet.rst",
        "pictures": tmp_path / "doc" / "pictures",
    }


def make(case):
    return datasheet.make(**case)


def edit(path, old, new):
    """Replace one line of a case file, which must hold it once."""
    text = path.read_text()
    assert text.count(old) == 1, f"{path} holds {old!r} {text.count(old)} times"
    path.write_text(text.replace(old, new))


def drop_line(path, start):
    """Remove the one line of a case file that begins with start."""
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1, f"{path} has {len(lines) - len(kept)} lines starting {start!r}"
    path.write_text("".join(kept))


def rehash(case):
    """Record the hash of the case's report.json after an edit, as make signoff would."""
    digest = hashlib.sha256((case["run"] / "report.json").read_bytes()).hexdigest()
    lines = [line for line in case["record"].read_text().splitlines() if not line.startswith("report ")]
    case["record"].write_text("\n".join(lines + [f"report {digest}"]) + "\n")


def expect_failure(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message) as caught:
        make(case)
    progress(f"datasheet test: refused with: {caught.value}")
    assert not case["output"].exists(), "a refused run must leave no datasheet"


def printed(path, name):
    """A figure that a case's log prints as name = value."""
    match = re.search(rf"(?m)^{name} = (\S+)$", path.read_text())
    assert match, f"{path} prints no {name}"
    return float(match.group(1))


def reset_figure(path, name, value):
    """Print another value of a figure in a case's log."""
    text = path.read_text()
    changed, count = re.subn(rf"(?m)^{name} = \S+$", f"{name} = {value:.10e}", text)
    assert count == 1
    path.write_text(changed)


def system_messages(text):
    """Every message that docutils gives while it reads a text."""
    from docutils import nodes
    from docutils.core import publish_doctree

    tree = publish_doctree(text, settings_overrides={"report_level": 5, "halt_level": 5})
    return [message.astext() for message in tree.findall(nodes.system_message)]


# Good run


def test_good_run_writes_every_row_and_value(case):
    rows = make(case)
    sheet = case["output"].read_text()
    progress(f"datasheet test: {len(rows)} rows written, {len(sheet)} characters")

    # Check every row of the case's configuration and every value of values.csv
    config = tomllib.loads(case["config"].read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    names = [row["name"] for row in limits["spec"] + config["spec"]]
    assert [row["name"] for row in rows] == names
    for name in names:
        assert f"``{name}``" in sheet, f"row {name} is missing"
    with (case["run"] / "spec" / "values.csv").open() as values:
        for entry in csv.DictReader(values):
            shown = datasheet.number_text(float(entry["value"]))
            assert f"     - {shown}\n" in sheet, f"{entry['row']} at {entry['where']} should show {shown}"
    progress(f"datasheet test: {len(names)} rows and every value of values.csv found")

    # Check the rows that no bench measures yet show their pending reason
    found = {row["name"]: row for row in rows}
    assert found["model_agreement"]["status"] == "not measured"
    assert found["model_agreement"]["pending"].startswith("not built yet: the Verilog-A model")
    assert "not measured, pending (not built yet: the Verilog-A model" in sheet
    assert found["area_pitch15"]["status"] == "missed (stretch)"
    assert found["frame_time_offset"]["kind"] == "design"
    assert found["offset"]["kind"] == "binding"
    assert found["droop"]["kind"] == "stretch"

    # Check the run, the verdict and the pictures are named
    commit = case["record"].read_text().split()[1]
    assert f"at commit ``{commit}``" in sheet
    assert "``SIGNOFF OPEN dual_memory: " in sheet
    for picture in ("layout", "transfer", "frame_time"):
        path = case["pictures"] / f"dual_memory_{picture}.png"
        assert path.read_bytes().startswith(b"\x89PNG"), f"{path} is no PNG"
        assert f".. figure:: pictures/dual_memory_{picture}.png" in sheet
        progress(f"datasheet test: {path.name}, {path.stat().st_size} bytes")


def test_good_run_says_it_is_generated(case):
    make(case)
    head = case["output"].read_text().splitlines()[:3]
    assert head[0].startswith(".. Generated by make datasheet (tools/datasheet.py)")
    assert "Do not edit this file by hand" in " ".join(head)


def test_good_run_parses_as_restructuredtext(case):
    make(case)
    messages = system_messages(case["output"].read_text())
    assert not messages, messages


def test_good_run_gives_ports_in_netlist_order(case):
    make(case)
    sheet = case["output"].read_text()
    places = [sheet.index(f"   * - ``{port}``\n") for port in datasheet.PORTS]
    assert places == sorted(places)


def test_timing_comes_from_the_deck(case):
    # Check that a wider window and a longer frame in the run's deck reach the table
    deck = case["run"] / "spec" / "cds" / "tt" / "run.sp"
    edit(deck, ".param t0=1u frame=10u window=200n", ".param t0=1u frame=20u window=150n")
    make(case)
    sheet = case["output"].read_text()
    assert "You run the cell in a frame of 20 us." in sheet
    assert "   * - second sample, cell B\n     - 20 us\n     - 150 ns\n" in sheet
    assert "   * - first read, cell A\n     - 20.25 us\n     - 200 ns\n" in sheet
    for cell in ("a", "b"):
        assert (f"``in_{cell}`` closes 3 ns before ``park`` opens. Counted from the start of this row, "
                f"``samp_{cell}`` falls at 150 ns, ``park`` closes at 157 ns and ``in_{cell}`` opens at 160 ns "
                "(make-before-break).") in sheet
    assert "``park`` closes only after the sampling cell's ``samp_x`` has opened" in sheet
    progress("datasheet test: a 20 us frame and a 150 ns window in the deck reach the timing table")


def test_park_and_input_edges_come_from_the_deck(case):
    # Close park 2 ns later and open in_a 4 ns later in the run's deck
    deck = case["run"] / "spec" / "cds" / "tt" / "run.sp"
    edit(deck, "{t0+window+7n} 0 {t0+window+8n}", "{t0+window+9n} 0 {t0+window+10n}")
    edit(deck, "{sample_a+window+10n} {vdd} {sample_a+window+11n}", "{sample_a+window+14n} {vdd} {sample_a+window+15n}")
    make(case)
    sheet = case["output"].read_text()
    assert "``samp_a`` falls at 200 ns, ``park`` closes at 209 ns and ``in_a`` opens at 214 ns" in sheet
    assert "``samp_b`` falls at 200 ns, ``park`` closes at 207 ns and ``in_b`` opens at 210 ns" in sheet
    progress("datasheet test: park at 209 ns and in_a at 214 ns reach cell A's row, cell B's keeps 207 and 210 ns")


def test_reference_current_comes_from_the_deck(case):
    make(case)
    assert ("that you feed with 1.1 uA from the supply, the only reference current at which the rows of this "
            "sheet were measured" in case["output"].read_text())

    # Feed cascode_bias another current in the run's deck
    deck = case["run"] / "spec" / "cds" / "tt" / "run.sp"
    edit(deck, ".param pedestal=1u vref=0.4 bias=1.1u", ".param pedestal=1u vref=0.4 bias=1.05u")
    case["output"].unlink()
    make(case)
    assert "that you feed with 1.05 uA from the supply" in case["output"].read_text()
    progress("datasheet test: the deck's 1.1 uA and 1.05 uA reach the vcas port")


# Order of the sampling edges

# Each case moves one edge of cell A's sample or cell B's: the edge that the sheet says comes
# later starts 0.5 ns before the earlier edge ends, or just when it ends.
PARK_A = "{t0} {vdd} {t0+1n} 0 {t0+window+7n} 0 {t0+window+8n} {vdd}"
PARK_B = "{t0+frame} {vdd} {t0+frame+1n} 0 {t0+frame+window+7n} 0 {t0+frame+window+8n} {vdd}"


@pytest.mark.parametrize("old, new, message", [
    (PARK_A, "{t0} {vdd} {t0+1n} 0 {t0+window+0.5n} 0 {t0+window+1.5n} {vdd}",
     "park closes at 200.5 ns into the sample of cell A, before samp_a has opened at 201 ns"),
    (PARK_B, "{t0+frame} {vdd} {t0+frame+1n} 0 {t0+frame+window+0.5n} 0 {t0+frame+window+1.5n} {vdd}",
     "park closes at 200.5 ns into the sample of cell B, before samp_b has opened at 201 ns"),
    (PARK_A, "{t0} {vdd} {t0+1n} 0 {t0+window+9.5n} 0 {t0+window+10.5n} {vdd}",
     "in_a opens at 210 ns into its sample, before park has closed at 210.5 ns"),
    (PARK_B, "{t0+frame} {vdd} {t0+frame+1n} 0 {t0+frame+window+9.5n} 0 {t0+frame+window+10.5n} {vdd}",
     "in_b opens at 210 ns into its sample, before park has closed at 210.5 ns"),
    (PARK_A, "{t0-2.5n} {vdd} {t0-1.5n} 0 {t0+window+7n} 0 {t0+window+8n} {vdd}",
     "park opens at -2.5 ns into the sample of cell A, before in_a has closed at -2 ns"),
])
def test_edge_just_out_of_order_fails(case, old, new, message):
    edit(case["run"] / "spec" / "cds" / "tt" / "run.sp", old, new)
    expect_failure(case, re.escape(message))


@pytest.mark.parametrize("old, new", [
    (PARK_A, "{t0} {vdd} {t0+1n} 0 {t0+window+1n} 0 {t0+window+2n} {vdd}"),
    (PARK_A, "{t0} {vdd} {t0+1n} 0 {t0+window+9n} 0 {t0+window+10n} {vdd}"),
    (PARK_B, "{t0+frame-2n} {vdd} {t0+frame-1n} 0 {t0+frame+window+7n} 0 {t0+frame+window+8n} {vdd}"),
])
def test_edge_just_in_order_passes(case, old, new):
    edit(case["run"] / "spec" / "cds" / "tt" / "run.sp", old, new)
    make(case)
    progress(f"datasheet test: park edges {new} accepted")


# Missing and garbled inputs


@pytest.mark.parametrize("name", [
    "report.json",
    "spec/table.md",
    "spec/values.csv",
    "spec/cds/ss_cold/run.log",
    "spec/frame_time/ff_hot/run.log",
    "spec/cds/tt/run.sp",
    "netlists/dual_memory.spice",
])
def test_missing_file_fails(case, name):
    (case["run"] / name).unlink()
    expect_failure(case, re.escape(f"{case['run'] / name} is missing"))


def test_missing_reference_current_fails(case):
    drop_line(case["run"] / "spec" / "cds" / "tt" / "run.sp", "Ibias ")
    expect_failure(case, "has no current source Ibias into vcas")


@pytest.mark.parametrize("value, message", [
    ("{bias", re.escape("cannot evaluate '{bias'")),
    ("0", "feeds cascode_bias with 0 A"),
])
def test_garbled_reference_current_fails(case, value, message):
    edit(case["run"] / "spec" / "cds" / "tt" / "run.sp", "Ibias supply vcas {bias}", f"Ibias supply vcas {value}")
    expect_failure(case, message)


def test_missing_record_fails(case):
    case["record"].unlink()
    expect_failure(case, "no commit record .* run make signoff")


def test_missing_layout_picture_fails(case):
    case["layout"].unlink()
    expect_failure(case, "layout picture .* is missing or no PNG: run make pictures")


def test_missing_pending_list_fails(case):
    case["pending"].unlink()
    expect_failure(case, "pending list .* is missing")


@pytest.mark.parametrize("start, change, message", [
    ("gain_error,ss_cold,", lambda fields: fields[:2], r"values.csv line \d+ is garbled"),
    ("supply,tt,", lambda fields: fields[:2] + ["1.3 uA"] + fields[3:], r"values.csv line \d+ has no number"),
    ("offset,ff_hot,", lambda fields: [fields[0], "ff_hat"] + fields[2:], r"values.csv line \d+ names no corner"),
    ("droop,tt,", lambda fields: ["drop"] + fields[1:], r"values.csv line \d+ names no row"),
    ("row,where,", lambda fields: fields[:4], "values.csv line 1 is not the header"),
])
def test_garbled_values_line_fails(case, start, change, message):
    path = case["run"] / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(start))
    lines[index] = ",".join(change(lines[index].split(",")))
    progress(f"datasheet test: values.csv line {index + 1} now reads {lines[index]!r}")
    path.write_text("\n".join(lines) + "\n")
    expect_failure(case, message)


def test_repeated_value_fails(case):
    path = case["run"] / "spec" / "values.csv"
    line = next(line for line in path.read_text().splitlines() if line.startswith("settling,tt,"))
    path.write_text(path.read_text() + line + "\n")
    expect_failure(case, r"values.csv line \d+ repeats settling at tt")


def test_garbled_table_line_fails(case):
    path = case["run"] / "spec" / "table.md"
    lines = path.read_text().splitlines(keepends=True)
    index = next(index for index, line in enumerate(lines) if line.startswith("| change of the held current"))
    lines[index] = lines[index].replace(" | nA | ", " | ", 1)
    path.write_text("".join(lines))
    expect_failure(case, rf"table.md line {index + 1} is garbled")


def test_table_without_header_fails(case):
    path = case["run"] / "spec" / "table.md"
    edit(path, "| Row | Limit | Worst |", "| Row | Bound | Worst |")
    expect_failure(case, "table.md line 1 is not the header")


def test_table_row_of_another_configuration_fails(case):
    path = case["run"] / "spec" / "table.md"
    edit(path, "| area for a 15 um pixel pitch |", "| area for a 10 um pixel pitch |")
    expect_failure(case, r"table.md line \d+ is no row of the configuration")


def test_table_without_a_row_fails(case):
    path = case["run"] / "spec" / "table.md"
    drop_line(path, "| area for a 15 um pixel pitch |")
    expect_failure(case, "table.md lacks rows area_pitch15")


@pytest.mark.parametrize("row, corner, start", [
    ("gain_error", "ss_cold", "gain_error,ss_cold,"),
    ("offset_sigma", "ff_hot", 'offset_sigma,"ff_hot, sigma'),
    ("droop", "tt", "droop,tt,"),
])
def test_measured_row_with_a_corner_missing_fails(case, row, corner, start):
    drop_line(case["run"] / "spec" / "values.csv", start)
    expect_failure(case, f"row {row} is measured .* but values.csv has no value at {corner}")


def test_not_measured_row_without_pending_reason_fails(case):
    drop_line(case["pending"], "dual_memory:spec:model_agreement")
    expect_failure(case, "row model_agreement is not measured and the pending list gives no reason")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("signal", datasheet.SIGNALS_NA)
def test_missing_transfer_figure_fails(case, corner, signal):
    drop_line(case["run"] / "spec" / "cds" / corner / "run.log", f"transfer_{signal}_na = ")
    expect_failure(case, f"{corner}/run.log prints no transfer_{signal}_na")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("frame", datasheet.FRAMES_US)
def test_missing_frame_time_figure_fails(case, corner, frame):
    drop_line(case["run"] / "spec" / "frame_time" / corner / "run.log", f"offset_{frame}us_na = ")
    expect_failure(case, f"{corner}/run.log prints no offset_{frame}us_na")


def test_garbled_frame_time_figure_fails(case):
    path = case["run"] / "spec" / "frame_time" / "tt" / "run.log"
    text = path.read_text()
    path.write_text(re.sub(r"(?m)^offset_20us_na = \S+$", "offset_20us_na = nan", text))
    expect_failure(case, "prints offset_20us_na as 'nan', no finite number")


def test_missing_cds_offset_fails(case):
    drop_line(case["run"] / "spec" / "cds" / "ff_hot" / "run.log", "offset_high_na = ")
    expect_failure(case, "ff_hot/run.log prints no offset_high_na")


# Agreement of the 10 us frame time offset with the cds bench


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("larger", ["frame_time", "cds"])
@pytest.mark.parametrize("side, step", [("inside", -0.001), ("past", 0.001)])
def test_ten_microsecond_agreement_limit(case, corner, larger, side, step):
    # The limit is 0.1 nA plus 5 % of the larger magnitude, so a frame_time value f above the
    # cds value c meets it at f = (c + 0.1) / 0.95, and one below at f = 0.95 c - 0.1
    cds = printed(case["run"] / "spec" / "cds" / corner / "run.log", "offset_high_na")
    assert cds > 0, "the case's offsets are positive, as the hand limits below assume"
    if larger == "frame_time":
        frame_time = (cds + 0.1) / 0.95 + step
    else:
        frame_time = 0.95 * cds - 0.1 - step
    log = case["run"] / "spec" / "frame_time" / corner / "run.log"
    reset_figure(log, "offset_10us_na", frame_time)
    difference = abs(frame_time - cds)
    progress(f"datasheet test: {corner}, {larger} larger, {side}: frame_time {frame_time:.4f} nA, "
             f"cds {cds:.4f} nA, {difference:.4f} nA apart against "
             f"{0.1 + 0.05 * max(frame_time, cds):.4f} nA")
    if side == "inside":
        make(case)
        assert case["output"].is_file()
    else:
        expect_failure(case, f"at {corner} the frame_time bench's 10 us offset, .* differ by")


# Commit record


def test_dirty_tree_fails(case):
    edit(case["record"], "tree clean\n", "tree dirty\nchanged  M benches/cds.sp\n")
    expect_failure(case, r"started from a dirty tree \(M benches/cds.sp\)")


def test_record_without_report_fails(case):
    drop_line(case["record"], "report ")
    expect_failure(case, "has no report line: the run did not end with SIGNOFF PASS or OPEN")


def test_record_of_another_run_fails(case):
    report = case["run"] / "report.json"
    report.write_text(report.read_text().replace('"OPEN"', '"PASS"', 1))
    expect_failure(case, "is not the report that .* records")


def test_record_outside_a_checkout_fails(case):
    case["record"].write_text("commit unknown, not a git checkout\n")
    expect_failure(case, "names no commit")


def test_garbled_record_fails(case):
    edit(case["record"], "tree clean\n", "tree clean\nbranch sheet\n")
    expect_failure(case, r"signoff_dual_memory.commit line 3 is garbled")


def test_verdict_of_another_run_is_named(case):
    # Check that the verdict comes from report.json and not from a fixed text
    report = case["run"] / "report.json"
    edit(report, '"verdict": "OPEN"', '"verdict": "PASS"')
    rehash(case)
    make(case)
    assert "``SIGNOFF PASS dual_memory: " in case["output"].read_text()


# Committed datasheet


def test_committed_datasheet_parses_as_restructuredtext():
    text = COMMITTED.read_text()
    messages = system_messages(text)
    progress(f"datasheet test: {COMMITTED.name}, {len(text)} characters, {len(messages)} messages")
    assert not messages, messages


def test_committed_datasheet_says_it_is_generated():
    head = " ".join(COMMITTED.read_text().splitlines()[:3])
    assert head.startswith(".. Generated by make datasheet (tools/datasheet.py)")
    assert "Do not edit this file by hand" in head


@pytest.mark.parametrize("config", ["dual_memory.limits.toml", "dual_memory.toml"])
def test_committed_datasheet_names_every_row(config):
    text = COMMITTED.read_text()
    names = [row["name"] for row in tomllib.loads((ROOT / "signoff" / config).read_text())["spec"]]
    progress(f"datasheet test: {len(names)} rows of {config}")
    missing = [name for name in names if f"``{name}``" not in text]
    assert not missing, f"{COMMITTED} lacks rows {', '.join(missing)}"


def test_committed_pictures_are_small():
    for picture in ("layout", "transfer", "frame_time"):
        path = ROOT / "doc" / "pictures" / f"dual_memory_{picture}.png"
        assert path.read_bytes().startswith(b"\x89PNG"), f"{path} is no PNG"
        assert path.stat().st_size < 200_000, f"{path} has {path.stat().st_size} bytes"


# Rows that every Monte Carlo sample must hold

SAMPLE_ROWS = [{"name": "headroom", "figure": "mismatch.iin_max_v", "max": 0.75, "samples": 40},
               {"name": "floor", "figure": "mismatch.level_v", "min": 0.1, "samples": 40},
               {"name": "spread", "figure": "mismatch.offset_na", "max": 15, "samples": 40, "statistic": "sigma"}]
SAMPLE_CORNERS = [{"name": corner} for corner in CORNERS]


def sample_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return datasheet.read_values(path, SAMPLE_ROWS, SAMPLE_CORNERS, ["dual_memory"])


@pytest.mark.parametrize("reverse", [False, True])
def test_sample_rows_keep_the_worst_sample_in_both_orders(tmp_path, reverse):
    lines = ["headroom,tt sample 1,0.52,V,layout", "headroom,tt sample 2,1.08,V,layout",
             "floor,tt sample 1,0.30,V,layout", "floor,tt sample 2,0.20,V,layout"]
    values = sample_values(tmp_path, lines[::-1] if reverse else lines)
    progress(f"datasheet test: samples {'falling' if reverse else 'rising'} give {values}")
    assert values["headroom"]["tt"] == (1.08, "V")
    assert values["floor"]["tt"] == (0.20, "V")


def test_sample_of_a_row_without_samples_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="holds no sample on its own"):
        sample_values(tmp_path, ["spread,tt sample 1,2.0,nA,layout"])


def test_repeated_sample_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="repeats headroom at tt sample 3"):
        sample_values(tmp_path, ["headroom,tt sample 3,0.5,V,layout", "headroom,tt sample 3,0.6,V,layout"])


def test_sample_of_an_unknown_corner_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="names no corner"):
        sample_values(tmp_path, ["headroom,nocorner sample 1,0.5,V,layout"])
