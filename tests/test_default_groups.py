import numpy as np
import pytest

from zirc import kit
from zirc.flow import defaults, library

PS = 1e-12
A21OI, MUX = "sg13g2_a21oi_1", "sg13g2_mux2_1"

# where the two states' delays lie within a picosecond and their transitions 20% to 25% apart
NAMED = {(A21OI, "B1"): [(2.1, 0.0017)], (MUX, "A0"): [(2.5074, 0.019)], (MUX, "A1"): [(2.5074, 0.019)]}


# JUDGE
def test_a_default_on_the_slowest_state_and_a_transition_on_one_state_pass():
    assert defaults.judge(100 * PS, 50 * PS, [90 * PS, 100 * PS], [60 * PS, 50 * PS]) == (0.0, 0.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_delay_is_held_to_the_slowest_state_in_either_order(order):
    delays = np.array([100, 90]) * PS
    delay_ratio, _ = defaults.judge(94.9 * PS, 50 * PS, delays[list(order)], [50 * PS, 50 * PS])
    assert delay_ratio == pytest.approx(5.1 / 5.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_transition_is_held_to_the_nearest_state_in_either_order(order):
    slews = np.array([100, 200]) * PS
    _, just_inside = defaults.judge(100 * PS, 104.9 * PS, [100 * PS, 100 * PS], slews[list(order)])
    _, just_past = defaults.judge(100 * PS, 105.1 * PS, [100 * PS, 100 * PS], slews[list(order)])
    assert just_inside == pytest.approx(4.9 / 5.0, rel=1e-9, abs=0)
    assert just_past == pytest.approx(5.1 / 5.0, rel=1e-9, abs=0)


def test_the_floor_of_2_ps_holds_for_short_edges():
    _, slew_ratio = defaults.judge(10 * PS, 12.1 * PS, [10 * PS], [10 * PS])
    assert slew_ratio == pytest.approx(2.1 / 2.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("delays, slews", [
    ([], []),
    ([100 * PS], [50 * PS, 60 * PS]),
    ([np.nan], [50 * PS]),
    ([100 * PS], [0.0]),
])
def test_missing_or_garbled_states_fail(delays, slews):
    with pytest.raises(defaults.DefaultError):
        defaults.judge(100 * PS, 50 * PS, delays, slews)


# PROBE POINTS
def _tables(delay, slew):
    index_1, index_2 = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    return {"cell_fall": (index_1, index_2, np.asarray(delay, float)),
            "fall_transition": (index_1, index_2, np.asarray(slew, float))}


def test_probe_points_take_the_last_centre_the_worst_gap_and_the_named_point():
    # every corner of each table differs; the default's transition leaves its states only in the first cell
    delay = [[1.0, 2.0, 4.0], [1.5, 2.5, 4.5], [3.0, 3.5, 6.0]]
    low = [[1.1, 2.1, 4.1], [1.2, 2.2, 4.2], [1.3, 2.3, 4.3]]
    state = _tables(delay, low)
    default = _tables(delay, [[1.6, 2.1, 4.1], [1.2, 2.2, 4.2], [1.3, 2.3, 4.3]])
    points = defaults.probe_points(default, {"A": state, "!A": _tables(delay, low)}, "fall",
                                   named=[(0.5, 0.05)], count=1)
    assert points[0] == pytest.approx(((0.1 * 1.0) ** 0.5, (0.01 * 0.1) ** 0.5), rel=1e-12, abs=0)
    assert points[1] == pytest.approx(((0.01 * 0.1) ** 0.5, (0.001 * 0.01) ** 0.5), rel=1e-12, abs=0)
    assert points[2] == (0.5, 0.05)


def test_a_table_of_one_row_has_no_probe_point():
    one = {"cell_fall": ([0.1], [0.001, 0.01], np.ones((1, 2))),
           "fall_transition": ([0.1], [0.001, 0.01], np.ones((1, 2)))}
    with pytest.raises(defaults.DefaultError):
        defaults.probe_points(one, {"A": one}, "fall")


# THE WRITTEN DEFAULT GROUPS AGAINST NGSPICE
@pytest.mark.parametrize("corner_name", [corner.name for corner in kit.corners()])
def test_default_groups_between_grid_points_match_a_side_state(corner_name):
    path = library.path_of(corner_name)
    if not path.is_file():
        pytest.fail(f"{path} is missing (run `make lib`)")
    cells = sorted(library.written(corner_name)["cells"])
    rows = defaults.check(kit.corner(corner_name), path, cells, NAMED)
    if corner_name == library.COMMITTED_CORNER:
        assert {(r[0], r[1]) for r in rows} == set(NAMED)
    misses = [f"{cell} {pin} {edge} at {slew:.4g} ns into {load * 1e3:.4g} fF: delay {delay_ratio:.2f}, "
              f"transition {slew_ratio:.2f} (Liberty {ours[0] * 1e3:.1f}/{ours[1] * 1e3:.1f} ps, ngspice "
              + ", ".join(f"{d * 1e3:.1f}/{s * 1e3:.1f}" for d, s in spice) + ")"
              for cell, pin, edge, slew, load, delay_ratio, slew_ratio, ours, spice in rows
              if max(delay_ratio, slew_ratio) > 1.0]
    assert not misses, "\n".join(misses)
