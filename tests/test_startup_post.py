import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "startup_post", Path(__file__).resolve().parent.parent / "benches" / "startup_post.py")
startup_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup_post)


def segments(supplies, currents):
    """A supply and a current that hold each level up to the end of its segment and step within 1 us, as the deck."""
    time = np.arange(0, startup_post.SEGMENT_ENDS[-1] + 1e-6, 1e-6)
    supply = np.empty_like(time)
    current = np.empty_like(time)
    start = -1.0
    for stop, vdd, value in zip(startup_post.SEGMENT_ENDS, supplies, currents):
        inside = (time > start + 1e-12) & (time <= stop + 1e-12)
        supply[inside] = vdd
        current[inside] = value
        start = stop
    return time, current, supply


def test_worst_change_is_the_larger_of_the_two_ends():
    time, current, supply = segments((1.8, 1.62, 1.98), (22e-9, 21.78e-9, 22.11e-9))
    levels, worst = startup_post.supply_change(time, current, supply)
    assert levels[1.8] == pytest.approx(22e-9)
    assert worst == pytest.approx(1.0, rel=1e-6)


def test_worst_change_in_the_other_order():
    time, current, supply = segments((1.62, 1.8, 1.98), (21.89e-9, 22e-9, 22.22e-9))
    _, worst = startup_post.supply_change(time, current, supply)
    assert worst == pytest.approx(1.0, rel=1e-6)


def test_a_missing_supply_fails():
    time, current, supply = segments((1.8, 1.62, 1.62), (22e-9, 22e-9, 22e-9))
    with pytest.raises(startup_post.WaveformError):
        startup_post.supply_change(time, current, supply)


def test_a_supply_off_every_level_fails():
    time, current, supply = segments((1.8, 1.5, 1.98), (22e-9, 22e-9, 22e-9))
    with pytest.raises(startup_post.WaveformError):
        startup_post.supply_change(time, current, supply)


def test_no_current_at_nominal_fails():
    time, current, supply = segments((1.8, 1.62, 1.98), (0, 22e-9, 22e-9))
    with pytest.raises(startup_post.WaveformError):
        startup_post.supply_change(time, current, supply)
