"""Number formats and device geometry shared by the netlist generators."""

# sidewall of res_high_po: 55 aF/um on each edge
SIDEWALL_F_PER_UM = 0.11e-15


def fmt(value):
    return f"{value:g}"


def femto(farads):
    return f"{farads * 1e15:g}f"


def junction(width):
    """Area and perimeter of a source or drain of width W with a 0.29 um contact strip."""
    area = fmt(round(0.29 * width, 4))
    perimeter = fmt(round(2 * (width + 0.29), 4))
    return f"as={area} ad={area} ps={perimeter} pd={perimeter}"
