import numpy as np
import pytest

from zirc.flow.library import slowest, timing_groups


def test_slowest_state_per_point():
    delays, slews = slowest([[1.0, 5.0], [3.0, 2.0]], [[10.0, 50.0], [30.0, 20.0]])
    assert delays.tolist() == [3.0, 5.0]
    assert slews.tolist() == [30.0, 50.0]


def test_slowest_state_in_the_other_order():
    delays, slews = slowest([[3.0, 2.0], [1.0, 5.0]], [[30.0, 20.0], [10.0, 50.0]])
    assert delays.tolist() == [3.0, 5.0]
    assert slews.tolist() == [30.0, 50.0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slew_is_the_largest_even_where_another_state_gives_the_delay(order):
    delays = np.array([[2.0, 4.0], [1.9, 3.0]])[list(order)]
    slews = np.array([[7.0, 40.0], [9.0, 30.0]])[list(order)]
    largest_delay, largest_slew = slowest(delays, slews)
    assert largest_delay.tolist() == [2.0, 4.0]
    assert largest_slew.tolist() == [9.0, 40.0]


def test_tie_of_delays_takes_the_larger_slew():
    delays, slews = slowest([[2.0], [2.0]], [[7.0], [9.0]])
    assert delays.tolist() == [2.0]
    assert slews.tolist() == [9.0]


@pytest.mark.parametrize("delays, slews", [([[1.0, 2.0]], [[1.0]]), ([1.0, 2.0], [1.0, 2.0]), (np.zeros((0, 3)), np.zeros((0, 3)))])
def test_garbled_states_fail(delays, slews):
    with pytest.raises(ValueError, match="one row per side state"):
        slowest(delays, slews)


# TIMING GROUPS
A21OI = "sg13g2_a21oi_1"
B1_STATES = {"sg13g2_a21oi_1/B1_A10_A20": [["A1", 0], ["A2", 0]],
             "sg13g2_a21oi_1/B1_A10_A21": [["A1", 0], ["A2", 1]],
             "sg13g2_a21oi_1/B1_A11_A20": [["A1", 1], ["A2", 0]]}


def b1_record():
    arcs = {name: {"pin": "B1", "sense": "negative_unate", "sides": sides} for name, sides in B1_STATES.items()}
    return {"arcs": arcs}


def test_b1_states_with_their_conditions():
    # Y = !((A1 & A2) | B1): B1 reaches Y whenever A1 & A2 is 0, in three states
    groups = timing_groups(A21OI, b1_record(), list(B1_STATES))
    conditions = [(g["when"], g["sdf_cond"]) for g, _ in groups if "when" in g]
    assert conditions == [("!A1&!A2", "A1 == 1'b0 && A2 == 1'b0"),
                          ("!A1&A2", "A1 == 1'b0 && A2 == 1'b1"),
                          ("A1&!A2", "A1 == 1'b1 && A2 == 1'b0")]
    defaults = [entries for g, entries in groups if "when" not in g]
    assert len(defaults) == 1 and len(defaults[0]) == 3


def test_no_default_with_a_state_left_out():
    written = [name for name in B1_STATES if name != "sg13g2_a21oi_1/B1_A11_A20"]
    groups = timing_groups(A21OI, b1_record(), written)
    assert [g.get("when") for g, _ in groups] == ["!A1&!A2", "!A1&A2"]


def test_single_state_pin_has_one_group():
    record = {"arcs": {"sg13g2_nor2_2/A_B0": {"pin": "A", "sense": "negative_unate", "sides": [["B", 0]]}}}
    [(group, entries)] = timing_groups("sg13g2_nor2_2", record, ["sg13g2_nor2_2/A_B0"])
    assert group == {"related_pin": "A", "timing_sense": "negative_unate"} and len(entries) == 1


def test_select_states_of_either_sense_have_no_default():
    # X = S ? A1 : A0: S passes A1 when A0 = 0, and inverts through Sb when A0 = 1
    states = {"sg13g2_mux2_1/S_A00_A11": ("S", "positive_unate", [["A0", 0], ["A1", 1]]),
              "sg13g2_mux2_1/S_A01_A10": ("S", "negative_unate", [["A0", 1], ["A1", 0]]),
              "sg13g2_mux2_1/A0_A10_S0": ("A0", "positive_unate", [["A1", 0], ["S", 0]]),
              "sg13g2_mux2_1/A0_A11_S0": ("A0", "positive_unate", [["A1", 1], ["S", 0]])}
    record = {"arcs": {name: {"pin": pin, "sense": sense, "sides": sides}
                       for name, (pin, sense, sides) in states.items()}}
    groups = timing_groups("sg13g2_mux2_1", record, list(states))
    assert [(g["related_pin"], g["timing_sense"], g.get("when"), len(entries)) for g, entries in groups] == [
        ("S", "positive_unate", "!A0&A1", 1), ("S", "negative_unate", "A0&!A1", 1),
        ("A0", "positive_unate", "!A1&!S", 1), ("A0", "positive_unate", "A1&!S", 1), ("A0", "positive_unate", None, 2)]
