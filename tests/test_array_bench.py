"""Array bench tests"""

import pytest

import deck_runs
from baymem.cells import dual_memory, dual_memory_quad
from test_bench_decks import STAND_IN_VALUES, STAND_INS, progress, run_deck

# Limit of the design row array_gain_error, in %
LIMIT = 2

# A printed gain error may sit this far from the hand value, in %
TOLERANCE = 0.001

# Sampling orders as the deck names them, and the cell that each order samples second
ORDERS = {0: "a_first", 1: "b_first"}
SECOND = {0: "b", 1: "a"}

# Stand-ins
#
# Each pixel is the dual_memory stand-in of the other bench deck tests with a gain of its own for
# cell A and cell B, and the quad repeats it four times on the nets of dual_memory_quad. Under CDS
# with the signal on the second sample, a pixel's slope is the gain of the cell it samples second.

PIXEL_LINE = ".subckt dual_memory " + " ".join(dual_memory.PORTS)
if PIXEL_LINE not in STAND_INS:
    raise ValueError(f"the dual_memory stand-in no longer begins with {PIXEL_LINE!r}")
PIXEL = STAND_INS.replace(PIXEL_LINE, f"{PIXEL_LINE} gain_a=1 gain_b=1")


def quad(gains, ports=dual_memory_quad.PORTS):
    """Stand-in dual_memory_quad with the gains given by row, column and cell, 1 elsewhere."""
    lines = [".subckt dual_memory_quad " + " ".join(ports)]

    # Repeat the pixel on the nets that the array gives it
    for row, column in dual_memory_quad.pixels():
        nets = " ".join(dual_memory_quad.shared_net(port, row, column) for port in dual_memory.PORTS)
        gain_a = gains.get((row, column, "a"), 1)
        gain_b = gains.get((row, column, "b"), 1)
        lines.append(f"X{dual_memory_quad.instance_name(row, column)} {nets} dual_memory "
                     f"gain_a={gain_a:.6g} gain_b={gain_b:.6g}")
    lines.append(".ends dual_memory_quad")
    return "\n".join(lines)


def head(gains, ports=dual_memory_quad.PORTS):
    """Values, pixel, quad and bias stand-ins to put after the deck's title."""
    line = " ".join(f"{name}={value:.6g}" for name, value in STAND_IN_VALUES.items())
    return f".param {line}\n{PIXEL}\n{quad(gains, ports)}\n"


def describe(gains):
    """The cells away from gain 1, for the progress lines."""
    cells = [f"pixel {row} {column} cell {cell.upper()} at {gain:.6g}" for (row, column, cell), gain in gains.items()]
    return ", ".join(cells) or "every cell at gain 1"


def run_on_quad(folder, gains):
    """Run the array deck on the stand-in quad, which must end without an error."""
    progress(f"array: ngspice on the ideal stand-in quad, {describe(gains)}")
    return run_deck(folder, "array", head(gains))


# Hand values


def hand_errors(gains):
    """Gain error of each pixel in each order, that of the cell it samples second, in %."""
    return {f"gain_error_{row}_{column}_{ORDERS[order]}_pct": abs(gains.get((row, column, SECOND[order]), 1) - 1) * 100
            for row, column in dual_memory_quad.pixels() for order in ORDERS}


def hand_offset_na(gains, row, column, order):
    """CDS output of one pixel without the signal, the second cell's read less the first's, in nA."""
    first = gains.get((row, column, SECOND[1 - order]), 1)
    second = gains.get((row, column, SECOND[order]), 1)
    return (second - first) * 1e3


NAMES = [*hand_errors({}), "gain_error_pct", "worst_row", "worst_column", "worst_order", "worst_offset_na"]


def complete(figures):
    """The figures of an array run, which must hold every name the deck prints."""
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ValueError(f"the array log lacks {', '.join(missing)}")
    return figures


def check(figures, gains, row, column, order):
    """Compare every figure with the hand values and the worst with the given pixel and order."""
    figures = complete(figures)

    # Compare each pixel in each order
    for name, value in hand_errors(gains).items():
        assert figures[name] == pytest.approx(value, abs=TOLERANCE), name

    # Compare the worst, which must also be the largest printed
    worst = hand_errors(gains)[f"gain_error_{row}_{column}_{ORDERS[order]}_pct"]
    offset = hand_offset_na(gains, row, column, order)
    progress(f"array: worst {figures['gain_error_pct']:.5f} % at row {figures['worst_row']:g}, "
             f"column {figures['worst_column']:g}, order {figures['worst_order']:g}; "
             f"hand {worst:.5f} % at row {row}, column {column}, order {order}, offset {offset:.3f} nA")
    assert figures["gain_error_pct"] == pytest.approx(worst, abs=TOLERANCE)
    assert figures["gain_error_pct"] == max(figures[name] for name in hand_errors(gains))
    assert (figures["worst_row"], figures["worst_column"], figures["worst_order"]) == (row, column, order)
    assert figures["worst_offset_na"] == pytest.approx(offset, abs=0.01)


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    """Figures and log of one run on ideal pixels."""
    folder = tmp_path_factory.mktemp("array_ideal")
    figures = run_on_quad(folder, {})
    return figures, (folder / "array.log").read_text()


# Ideal and single high cells


def test_ideal_pixels_give_no_gain_error(ideal_run):
    # Check every pixel in both orders and the worst's offset
    figures = complete(ideal_run[0])
    for name in hand_errors({}):
        assert figures[name] < 0.01, name
    assert figures["gain_error_pct"] < 0.01
    assert figures["worst_offset_na"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("cell", ["b", "a"])
@pytest.mark.parametrize("row, column", dual_memory_quad.pixels())
def test_high_cell_names_its_pixel_and_order(tmp_path, row, column, cell):
    # Raise one cell, which gives 3 % in the order that samples it second and nothing in the other
    gains = {(row, column, cell): 1.03}
    order = 0 if cell == "b" else 1
    figures = run_on_quad(tmp_path, gains)
    check(figures, gains, row, column, order)
    assert figures[f"gain_error_{row}_{column}_{ORDERS[order]}_pct"] == pytest.approx(3, abs=TOLERANCE)
    assert figures[f"gain_error_{row}_{column}_{ORDERS[1 - order]}_pct"] == pytest.approx(0, abs=TOLERANCE)


@pytest.mark.parametrize("row, column", dual_memory_quad.pixels())
def test_offset_is_the_second_read_less_the_first(tmp_path, row, column):
    # Give the two cells of one pixel unequal gains, so that its offset takes both of its reads
    gains = {(row, column, "a"): 1.02, (row, column, "b"): 0.99}
    figures = run_on_quad(tmp_path, gains)
    check(figures, gains, row, column, 1)
    assert figures["worst_offset_na"] == pytest.approx(30, abs=0.01)


# Worst of unequal pixels


@pytest.mark.parametrize("upper, lower", [(0.975, 1.015), (1.015, 0.975)])
def test_worst_follows_the_larger(tmp_path, upper, lower):
    # Give cell B of pixel 0 1 and cell A of pixel 1 0 errors of 2.5 % and 1.5 %, then swap them
    #
    # The 2.5 % cell reads low, so that the deck must take the error's magnitude and keep the
    # offset's sign. The larger comes first in the deck's scan in one case and last in the other.
    gains = {(0, 1, "b"): upper, (1, 0, "a"): lower}
    figures = run_on_quad(tmp_path, gains)
    if abs(upper - 1) > abs(lower - 1):
        check(figures, gains, 0, 1, 0)
    else:
        check(figures, gains, 1, 0, 1)
    assert figures["gain_error_pct"] == pytest.approx(2.5, abs=TOLERANCE)


def test_gain_error_just_past_the_limit(tmp_path):
    # Raise cell A of pixel 1 1 to 2.01 %, which the design row array_gain_error must refuse
    gains = {(1, 1, "a"): 1.0201}
    figures = run_on_quad(tmp_path, gains)
    check(figures, gains, 1, 1, 1)
    assert figures["gain_error_pct"] == pytest.approx(2.01, abs=0.002)
    assert figures["gain_error_pct"] > LIMIT


# Dead, missing and garbled


def test_dead_cell_gives_no_figures(tmp_path):
    # Check that a cell that reads nothing gives no figures, never a gain error of zero
    figures = run_on_quad(tmp_path, {(1, 1, "b"): 0})
    log = (tmp_path / "array.log").read_text()
    progress(f"array: figures {sorted(figures)}, message {'no figures' in log}")
    assert not set(NAMES) & set(figures)
    assert "no figures: a read carried under half the pedestal" in log


def test_quad_missing_a_port_fails(tmp_path):
    # Drop the park clock of row 1 from the stand-in's port list
    ports = [port for port in dual_memory_quad.PORTS if port != "park_1"]
    progress("array: ngspice on a stand-in quad without park_1")
    found, log, status = deck_runs.run(tmp_path, "array", deck_runs.with_head("array", head({}, ports)))
    progress(f"array: exit status {status}, figures {sorted(found)}")
    assert status != 0 or "rror" in log
    assert not set(NAMES) & set(found)


@pytest.mark.parametrize("dropped", ["gain_error_pct", "worst_offset_na", "gain_error_1_1_b_first_pct"])
def test_log_without_a_figure_fails(ideal_run, dropped):
    # Take a line out of a sound log, which must then be refused
    log = "\n".join(line for line in ideal_run[1].splitlines() if not line.startswith(f"{dropped} ="))
    progress(f"array: ideal log without {dropped}")
    with pytest.raises(ValueError, match=dropped):
        complete(deck_runs.figures(log))
