"""Dual memory 2 x 2 array"""

from baymem.cells import dual_memory
from baymem.netlist import Circuit

NAME = "dual_memory_quad"
ROWS = 2
COLUMNS = 2

# How the array shares each pixel port: along a row, along a column, by all, or by none
COLUMN_PORTS = ("col", "vcas")
PIXEL_PORTS = ("iin",)
COMMON_PORTS = ("vss",)
ROW_PORTS = tuple(port for port in dual_memory.PORTS if port not in COLUMN_PORTS + PIXEL_PORTS + COMMON_PORTS)


def shared_net(port, row, column):
    """The array net that a pixel port of the given row and column lands on."""
    if port in COMMON_PORTS:
        return port
    if port in PIXEL_PORTS:
        return f"{port}_{row}_{column}"
    if port in COLUMN_PORTS:
        return f"{port}_{column}"
    if port in ROW_PORTS:
        return f"{port}_{row}"
    raise ValueError(f"dual_memory has no port {port!r}")


def pixels():
    """Row and column of each pixel, in placement order."""
    return [(row, column) for row in range(ROWS) for column in range(COLUMNS)]


def instance_name(row, column):
    return f"pixel_{row}_{column}"


# Ports in the order of the .subckt line
PORTS = tuple(dict.fromkeys(
    [*COMMON_PORTS]
    + [shared_net(port, row, column) for port in PIXEL_PORTS for row, column in pixels()]
    + [shared_net(port, 0, column) for port in COLUMN_PORTS for column in range(COLUMNS)]
    + [shared_net(port, row, 0) for row in range(ROWS) for port in ROW_PORTS]))


def circuit():
    """The array as a Circuit of four dual_memory instances."""
    pixel = dual_memory.circuit()
    made = Circuit(NAME, PORTS)

    # Repeat the instance for each pixel, no multiplier
    for row, column in pixels():
        made.instance(instance_name(row, column), pixel,
                      **{port: shared_net(port, row, column) for port in pixel.ports})
    return made
