"""One-point trim: the code from the 1/(32 + code) law, then the better of it and its neighbour."""

TARGET_HZ = 10e3
BASE = 32
MIDSCALE = 8
CODES = range(16)


def clamp(code):
    return min(max(code, CODES[0]), CODES[-1])


def candidates(f_midscale, target=TARGET_HZ):
    """The computed code and its neighbour on the side of the fractional part."""
    if f_midscale <= 0:
        raise ValueError(f"frequency at mid-scale must be positive, got {f_midscale}")
    ideal = (BASE + MIDSCALE) * target / f_midscale - BASE
    nearest = clamp(round(ideal))
    neighbour = clamp(nearest + 1 if ideal > nearest else nearest - 1)
    return ideal, [nearest] if neighbour == nearest else [nearest, neighbour]


def best(measured, target=TARGET_HZ):
    """The code whose frequency lies nearest the target; measured maps code to frequency."""
    if not measured:
        raise ValueError("no measured codes")
    return min(sorted(measured), key=lambda code: abs(measured[code] - target))


def error_pct(frequency, target=TARGET_HZ):
    return abs(frequency - target) / target * 100


def search(frequency_at, target=TARGET_HZ):
    """One-point trim on any source of frequencies: mid-scale, the computed code and its neighbour.

    frequency_at(code) gives the frequency at a code, for example the model's in either of its modes.
    Returns the computed code, the chosen code and every frequency taken.
    """
    measured = {MIDSCALE: frequency_at(MIDSCALE)}
    ideal, codes = candidates(measured[MIDSCALE], target)
    for code in codes:
        if code not in measured:
            measured[code] = frequency_at(code)
    return ideal, best({code: measured[code] for code in codes}, target), measured
