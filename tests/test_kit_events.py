"""Kit conventions read from made-up kit tables: load share and the sibling's whole event."""

import math

import pytest

from goagelib.liberty import find, parse_text
from goagelib.verify import kit_events
from goagelib.verify.power_tables import KitPowerError, units

VDD = 1.2
SLEWS = (0.02, 1.0)
LOADS = (0.001, 0.3)

HEADER = """library (made_up) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 1");
    index_2 ("0.001, 0.3");
  }
"""


def table(kind, base, slope):
    """Power table whose rows rise by slope pJ/pF over the loads, from base pJ at the first load."""
    rows = [", ".join(f"{base + 0.001 * row + slope * (load - LOADS[0]):.9g}" for load in LOADS)
            for row in range(len(SLEWS))]
    return f"        {kind} (energy_2x2) {{ values (\"{rows[0]}\", \"{rows[1]}\"); }}\n"


def output(pin, function, base, slope):
    return (f"    pin ({pin}) {{\n      direction : output;\n      function : \"{function}\";\n"
            f"      internal_power () {{\n        related_pin : \"CLK\";\n"
            + table("rise_power", base, slope) + table("fall_power", base, slope)
            + "      }\n    }\n")


def cell(name, outputs):
    body = "".join(output(*entry) for entry in outputs)
    return (f"  cell ({name}) {{\n    ff (IQ,IQN) {{\n      clocked_on : \"CLK\";\n      next_state : \"D\";\n    }}\n"
            f"    pin (CLK) {{ direction : input; }}\n    pin (D) {{ direction : input; }}\n{body}  }}\n")


def library(*cells):
    text = HEADER + "".join(cells) + "}\n"
    parsed = parse_text(text, filename="made_up.lib")
    return parsed, units(parsed, "made_up.lib")


def share_of(slope_share, other_share=None):
    """Load share read from a two-output cell whose Q and Q_N rise by the given shares of VDD^2."""
    other_share = slope_share if other_share is None else other_share
    parsed, scales = library(cell("flop", [("Q", "IQ", 0.03, slope_share * VDD * VDD),
                                           ("Q_N", "IQN", 0.03, other_share * VDD * VDD)]))
    return kit_events.load_share(parsed, find(parsed, "cell", "flop"), scales, VDD)


# load share against half of VDD^2

@pytest.mark.parametrize("share, expected", [(0.5, 0.5), (0.549, 0.5), (0.451, 0.5), (0.0, 0.0), (1.0, 1.0)])
def test_load_share_within_the_tolerance(share, expected):
    found, slopes = share_of(share)
    print(f"slope share {share}: read {found}, slopes {slopes}")
    assert found == expected
    assert slopes == pytest.approx([share * VDD * VDD] * 4)


@pytest.mark.parametrize("share", [0.551, 0.449, 0.2])
def test_load_share_just_past_the_tolerance_fails(share):
    with pytest.raises(KitPowerError) as failure:
        share_of(share)
    print(failure.value)
    assert "none of 0, 0.5, 1" in str(failure.value)


@pytest.mark.parametrize("first, second", [(0.5, 0.0), (0.0, 0.5)])
def test_mixed_load_shares_fail(first, second):
    with pytest.raises(KitPowerError) as failure:
        share_of(first, second)
    print(failure.value)
    assert "mixes the load shares [0.0, 0.5]" in str(failure.value)


# whole event against the sibling

def derived(first_ratio, second_ratio=None):
    """Convention of a two-output cell whose Q and Q_N hold these shares of the sibling's capture."""
    second_ratio = first_ratio if second_ratio is None else second_ratio
    sibling = 0.028
    parsed, scales = library(
        cell("flop", [("Q", "IQ", sibling * first_ratio, 0.0), ("Q_N", "IQN", sibling * second_ratio, 0.0)]),
        cell("flopq", [("Q", "IQ", sibling, 0.0)]))
    return kit_events.derive(parsed, find(parsed, "cell", "flop"), scales, VDD, find(parsed, "cell", "flopq"))


@pytest.mark.parametrize("ratio, whole", [(1.3, True), (0.7072, True), (0.7070, False), (0.5, False)])
def test_whole_event_either_side_of_the_ratio(ratio, whole):
    convention, ratios = derived(ratio)
    print(f"ratio {ratio}: {convention.text()}, {len(ratios)} ratios")
    assert convention.whole_event == whole
    assert convention.sibling == "flopq"
    assert convention.sibling_ratios == pytest.approx((ratio, ratio))
    assert kit_events.WHOLE_RATIO == pytest.approx(1 / math.sqrt(2))


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_whole_on_one_output_and_a_share_on_the_other_fails(first, second):
    with pytest.raises(KitPowerError) as failure:
        derived(first, second)
    print(failure.value)
    assert "a whole event on some outputs and a share on others" in str(failure.value)


@pytest.mark.parametrize("first, second", [(1.2, 1.4), (1.4, 1.2)])
def test_ratio_range_in_both_orders(first, second):
    convention, _ = derived(first, second)
    assert convention.sibling_ratios == pytest.approx((1.2, 1.4))


def test_sibling_without_the_event_fails():
    parsed, scales = library(cell("flop", [("Q", "IQ", 0.03, 0.0), ("Q_N", "IQN", 0.03, 0.0)]),
                             cell("flopq", [("Q", "IQ", 0.03, 0.0)]).replace('related_pin : "CLK"',
                                                                               'related_pin : "D"'))
    with pytest.raises(KitPowerError) as failure:
        kit_events.derive(parsed, find(parsed, "cell", "flop"), scales, VDD, find(parsed, "cell", "flopq"))
    print(failure.value)
    assert "not charged on every output of both cells" in str(failure.value)


# committed sections

def test_committed_section_missing_or_garbled_fails(tmp_path):
    (tmp_path / "bare.toml").write_text('cell = "bare"\n')
    (tmp_path / "odd.toml").write_text('cell = "odd"\n[kit_power]\nload_share = 0.25\n')
    (tmp_path / "lonely.toml").write_text('cell = "lonely"\n[kit_power]\nload_share = 0.5\nwhole_event = true\n')
    for name, words in (("bare", "commits no [kit_power]"), ("odd", "load_share 0.25"),
                        ("lonely", "with the sibling"), ("absent", "no description")):
        with pytest.raises(KitPowerError) as failure:
            kit_events.committed(name, tmp_path)
        print(failure.value)
        assert words in str(failure.value)
