# Interpolation, refinement bound and grid refinement

from types import SimpleNamespace

import numpy as np
import pytest

from goagelib.char import characterize, kitdata

# a 3 by 4 table whose corners all differ, so a swapped axis or corner shows
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0, 100.0]
TABLE = [
    [1.0, 2.0, 4.0, 7.0],
    [3.0, 7.0, 5.0, 11.0],
    [6.0, 8.0, 13.0, 9.0],
]

# kit grid of sg13g2_dfrbp_2 at typ_1p20V_25C, in seconds and farads
KIT_SLEWS = [value * 1e-9 for value in (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)]
KIT_LOADS = [value * 1e-12 for value in (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)]


@pytest.mark.parametrize("slew, load, expected, case", [
    # x = 0.5 and y = 0.2 in the first cell, 0.4*1 + 0.4*3 + 0.1*2 + 0.1*7
    (1.5, 12.0, 2.5, "first cell, off the grid in both axes"),
    # x = 0.25 and y = 0.5 in cell (0, 1), 0.375*2 + 0.125*7 + 0.375*4 + 0.125*5
    (1.25, 35.0, 3.75, "inner cell, off the grid in both axes"),
    # x = 0.75 and y = 0.2 in the last cell, 0.2*5 + 0.6*13 + 0.05*11 + 0.15*9
    (3.5, 60.0, 10.7, "last interval in both axes"),
    # on slew 2, halfway between loads 50 and 100, (5 + 11) / 2
    (2.0, 75.0, 8.0, "on a grid slew, off the grid in load"),
    # halfway between slews 2 and 4, on the last load, (11 + 9) / 2
    (3.0, 100.0, 10.0, "off the grid in slew, on the last load"),
])
def test_bilinear_off_grid(slew, load, expected, case):
    found = characterize._bilinear(SLEWS, LOADS, TABLE, slew, load)
    print(f"{case}: ({slew}, {load}) gives {found:.6g}, expected {expected}")
    assert found == pytest.approx(expected, rel=1e-12, abs=0)


def test_bilinear_on_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            found = characterize._bilinear(SLEWS, LOADS, TABLE, slew, load)
            print(f"grid point ({slew}, {load}): {found:.6g}, table {TABLE[i][j]}")
            assert found == pytest.approx(TABLE[i][j], rel=1e-12, abs=0)


@pytest.mark.parametrize("interpolated, measured, inside, case", [
    # 2.5% of 100 ps is 2.5 ps, more than 1 ps
    (102.49e-12, 100e-12, True, "2.49 ps above 100 ps"),
    (102.51e-12, 100e-12, False, "2.51 ps above 100 ps"),
    (97.51e-12, 100e-12, True, "2.49 ps below 100 ps"),
    (97.49e-12, 100e-12, False, "2.51 ps below 100 ps"),
    # 2.5% of 20 ps is 0.5 ps, so 1 ps is the bound
    (20.99e-12, 20e-12, True, "0.99 ps above 20 ps"),
    (21.01e-12, 20e-12, False, "1.01 ps above 20 ps"),
    (19.01e-12, 20e-12, True, "0.99 ps below 20 ps"),
    (18.99e-12, 20e-12, False, "1.01 ps below 20 ps"),
])
def test_excess_bound(interpolated, measured, inside, case):
    found = characterize._excess(interpolated, measured, characterize.REFINE_PERCENT,
                                 characterize.REFINE_SECONDS)
    print(f"{case}: excess {found:.4f} of the bound")
    assert (found <= 1.0) is inside


def test_split_keeps_each_load_together():
    points = [(slew, load) for slew in KIT_SLEWS[:3] for load in KIT_LOADS[:5]]
    for parts in (1, 2, 3, 8):
        jobs = characterize._split(points, parts)
        loads = [{point[1] for point in job} for job in jobs]
        print(f"{parts} parts: jobs of {[len(job) for job in jobs]} points")
        assert sorted(point for job in jobs for point in job) == sorted(points)
        assert all(job for job in jobs)
        assert len(jobs) == min(parts, 5)
        for first in range(len(loads)):
            for second in range(first + 1, len(loads)):
                assert not loads[first] & loads[second]


def flat_energy(slew, load):
    """Internal energy that bilinear interpolation meets exactly."""
    return 10e-15 + 2e-6 * slew + 5e-3 * load


def model_characterizer(delay, energy=flat_energy, energies=None, groups=None):
    """An arc characterizer whose measurements come from delay and energy models.

    The arc has one edge. `energies` gives the energy model of each side
    state, one state with `energy` unless given, and `groups` the power
    groups, one without a when over every state unless given. The
    transition is half the delay. The constructor is bypassed, so no kit
    grid is read and nothing is simulated.
    """
    energies = energies or [energy]
    item = object.__new__(characterize.ArcCharacterizer)
    item.arc = {"edge": [{"output": "rise", "input": "rise"}]}
    item.decks = [(0, SimpleNamespace(edge=SimpleNamespace(index=number))) for number in range(len(energies))]
    item.power_groups = groups or [(None, {0: list(range(len(energies)))})]
    item.slews, item.loads = list(KIT_SLEWS), list(KIT_LOADS)
    item.template = "TIMING_DELAY_7x7ds1"
    item.fixed = False
    item.measured = {}

    # fill measurements from the models
    def measure(points):
        for point in points:
            value = delay(*point)
            item.measured.setdefault(point, {
                number: {"delay": value, "transition": value / 2, "energy": model(*point), "window": 1e-9,
                         "switched": 1, "levels": {}} for number, model in enumerate(energies)})
    item.measure = measure
    return item


def wavy(values, scale):
    """Factor that swings by 30% with the logarithm of a grid value."""
    return 1 + 0.3 * np.sin(8 * np.log(np.asarray(values) / scale))


def interval_excess(index, factor, other_factors):
    """Worst midpoint excess of each interval of a separable model, in closed form.

    The model is 100 ps times factor(index) times factor(other axis). On a
    separable model bilinear interpolation at a midpoint on a grid line of the
    other axis is the straight line between the interval's ends.
    """
    found = []
    for low, high in zip(index[:-1], index[1:]):
        line = (factor(low) + factor(high)) / 2
        middle = factor((low + high) / 2)
        worst = 0.0
        for other in other_factors:
            for share in (1.0, 0.5):
                measured = 100e-12 * middle * other * share
                error = abs(100e-12 * line * other * share - measured)
                worst = max(worst, error / max(0.025 * measured, 1e-12))
        found.append(worst)
    return found


def test_refinement_inserts_midpoints_only_where_slew_curves():
    # curved in slew, straight in load, so bilinear interpolation is exact in load
    def delay(slew, load):
        return 20e-12 + 300e-12 * np.sqrt(slew / 1e-9) + 2e3 * load

    result = model_characterizer(delay).run()
    print(f"slews {[f'{value * 1e12:.2f}' for value in result.slews]} ps, "
          f"inserted {result.inserted}, worst {result.worst_error}")
    assert result.loads == KIT_LOADS
    assert result.inserted["load"] == []
    assert result.worst_error["load"] < 1e-9
    assert len(result.slews) > len(KIT_SLEWS)
    assert result.slews == sorted(result.slews)
    assert len(result.slews) <= characterize.MAX_INDEX
    for value in result.inserted["slew"]:
        assert any(value == pytest.approx((low + high) / 2, rel=1e-12, abs=0)
                   for low in result.slews for high in result.slews if low < value < high)
    expected = np.array([[delay(slew, load) for load in result.loads] for slew in result.slews])
    assert np.allclose(result.tables["cell_rise"], expected, rtol=1e-12)
    assert np.allclose(result.tables["rise_transition"], expected / 2, rtol=1e-12)


def test_refinement_stops_at_longest_index():
    # every interval of both axes misses, so each axis takes the five worst midpoints
    def delay(slew, load):
        return 100e-12 * wavy(slew, 1e-9) * wavy(load, 1e-12)

    slew_excess = interval_excess(KIT_SLEWS, lambda value: wavy(value, 1e-9), wavy(KIT_LOADS, 1e-12))
    load_excess = interval_excess(KIT_LOADS, lambda value: wavy(value, 1e-12), wavy(KIT_SLEWS, 1e-9))
    print(f"slew interval excess {np.round(slew_excess, 2)}, load interval excess {np.round(load_excess, 2)}")
    assert min(slew_excess) > 1.0 and min(load_excess) > 1.0

    result = model_characterizer(delay).run()
    print(f"{len(result.slews)} slews, {len(result.loads)} loads, inserted {result.inserted}")
    assert len(result.slews) == characterize.MAX_INDEX
    assert len(result.loads) == characterize.MAX_INDEX

    # the interval left without a midpoint is the one that missed least
    for index, excess, axis in ((KIT_SLEWS, slew_excess, "slew"), (KIT_LOADS, load_excess, "load")):
        least = int(np.argmin(excess))
        skipped = [(low + high) / 2 for low, high in zip(index[:-1], index[1:])
                   if not any(value == pytest.approx((low + high) / 2, rel=1e-12, abs=0)
                              for value in result.inserted[axis])]
        print(f"{axis}: interval {least} missed least, midpoints not inserted {skipped}")
        assert skipped == pytest.approx([(index[least] + index[least + 1]) / 2], rel=1e-12, abs=0)


def test_refinement_inserts_load_midpoints_where_only_power_curves():
    # delay straight in both axes, energy curved in load by 40 fJ over the grid
    def delay(slew, load):
        return 20e-12 + 0.1 * slew + 2e3 * load

    def energy(slew, load):
        return 20e-15 + 40e-15 * np.sqrt(load / KIT_LOADS[-1])

    result = model_characterizer(delay, energy).run()
    print(f"slews {len(result.slews)}, loads {[f'{value * 1e15:.2f}' for value in result.loads]} fF, "
          f"inserted {result.inserted}")
    assert result.inserted["slew"] == []
    assert result.inserted["load"]
    assert result.inserted["load"][0] == pytest.approx((KIT_LOADS[0] + KIT_LOADS[1]) / 2, rel=1e-12)


# a clear arc's three states, the first two under one when and the third under another
CLEAR_GROUPS = [("!GATE", {0: [0, 1]}), ("GATE", {0: [2]})]


def straight_delay(slew, load):
    return 20e-12 + 0.1 * slew + 2e3 * load


def test_each_power_group_takes_the_mean_of_its_own_states():
    # 17 and 17.2 fJ under the first when, 10 fJ under the second
    energies = [lambda slew, load: 17e-15, lambda slew, load: 17.2e-15, lambda slew, load: 10e-15]
    item = model_characterizer(straight_delay, energies=energies, groups=CLEAR_GROUPS)
    result = item.run()
    groups = item.power_tables(None)
    for group in groups:
        print(group["when"], np.unique(np.round(group["tables"]["rise_power"] * 1e15, 6)), "fJ")
    assert [group["when"] for group in groups] == ["!GATE", "GATE"]
    assert np.allclose(groups[0]["tables"]["rise_power"], 17.1e-15, rtol=1e-12, atol=0)
    assert np.allclose(groups[1]["tables"]["rise_power"], 10e-15, rtol=1e-12, atol=0)
    assert groups[0]["tables"]["rise_power"].shape == (len(result.slews), len(result.loads))


@pytest.mark.parametrize("order", ["curved first", "curved last"])
def test_refinement_checks_each_power_group_apart(order):
    # Two states curve up by 40 fJ in load and the third down by 80 fJ, so
    # the mean over all three is flat and only the groups' tables curve.
    def up(slew, load):
        return 20e-15 + 40e-15 * np.sqrt(load / KIT_LOADS[-1])

    def down(slew, load):
        return 20e-15 - 80e-15 * np.sqrt(load / KIT_LOADS[-1])

    energies = [up, up, down] if order == "curved first" else [down, up, up]
    groups = CLEAR_GROUPS if order == "curved first" else [("GATE", {0: [0]}), ("!GATE", {0: [1, 2]})]
    flat = model_characterizer(straight_delay, energies=energies).run()
    grouped = model_characterizer(straight_delay, energies=energies, groups=groups).run()
    print(f"{order}: one group inserted {flat.inserted}, two groups inserted {grouped.inserted}")
    assert flat.inserted["load"] == []
    assert grouped.inserted["load"]
    assert grouped.inserted["load"][0] == pytest.approx((KIT_LOADS[0] + KIT_LOADS[1]) / 2, rel=1e-12)


def test_described_grid_is_measured_without_midpoints():
    # a grid from the description is taken as it is, however curved the model
    item = model_characterizer(lambda slew, load: 100e-12 * wavy(slew, 1e-9) * wavy(load, 1e-12))
    item.fixed = True
    result = item.run()
    print(f"{len(result.slews)} slews, {len(result.loads)} loads, {len(item.measured)} points measured")
    assert result.slews == KIT_SLEWS and result.loads == KIT_LOADS
    assert len(item.measured) == len(KIT_SLEWS) * len(KIT_LOADS)
    assert result.worst_error == {"slew": None, "load": None}


@pytest.mark.parametrize("given, message", [
    ([0.0186, 0.1, 0.51636, 2.5074], "must rise and hold"),
    ([0.0186, 0.51636, 0.3, 1.263, 2.5074], "must rise and hold"),
    ([0.0186, 0.51636, 0.51636, 1.263, 2.5074], "must rise and hold"),
])
def test_described_index_must_hold_the_kit_values(given, message):
    kit_index = [0.0186, 0.51636, 1.263, 2.5074]
    entry = {"pin": "D", "timing_type": "setup_rising", "index_1": given}
    with pytest.raises(kitdata.KitDataError, match=message) as refusal:
        kitdata.described_index(entry, "index_1", kit_index, "sg13g2_dfrbp_2")
    print(refusal.value)


def test_described_index_takes_the_kit_values_without_one():
    kit_index = [0.0186, 0.51636, 1.263, 2.5074]
    entry = {"pin": "D", "timing_type": "setup_rising", "index_1": [0.0186, 0.2, 0.51636, 1.263, 2.5074]}
    assert kitdata.described_index(entry, "index_1", kit_index, "cell") == entry["index_1"]
    assert kitdata.described_index(entry, "index_2", kit_index, "cell") == kit_index
