"""Timed path check: OpenSTA arrival at ff2/D against an ngspice run of the same path."""

import argparse
import os
from pathlib import Path

import pytest

from goagelib import corners, kit
from goagelib.liberty import subset_file
from goagelib.verify import paths
from goagelib.verify.commands import register

CASES = Path(__file__).parent / "cases" / "verify"
INVERTER_ONLY = CASES / "inverter_only.lib"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_TYP = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CORNER = "typ_1p20V_25C"

GOOD_OUTPUT = ("path rise arrival 0.283263 slew 0.024145\npath rise slack 1.41\n"
               "path fall arrival 0.250426 slew 0.021620\npath fall slack none\n")


@pytest.fixture(scope="module")
def kit_files(tmp_path_factory):
    """The kit's sg13g2_dfrbp_2 as a one-cell library and a netlist, in a temporary folder."""
    folder = tmp_path_factory.mktemp("kit")
    library = folder / "sg13g2_dfrbp_2.lib"
    subset_file(library, KIT_TYP, ["sg13g2_dfrbp_2"])
    netlist = folder / "sg13g2_dfrbp_2.sp"
    netlist.write_text(kit.subcircuit("sg13g2_dfrbp_2"))
    return library, netlist


def run_command(*options, capsys):
    parser = argparse.ArgumentParser()
    register(parser.add_subparsers())
    arguments = parser.parse_args(["verify", *options])
    status = arguments.func(arguments)
    return status, capsys.readouterr().out


# OpenSTA output parser

def test_output_parses():
    result = paths.parse_sta(GOOD_OUTPUT)
    assert result == {"rise": {"arrival": 0.283263, "slew": 0.024145, "slack": 1.41},
                      "fall": {"arrival": 0.250426, "slew": 0.02162, "slack": None}}


@pytest.mark.parametrize("text,message", [
    (GOOD_OUTPUT + "Warning: something else\n", "unparsed OpenSTA output line 5"),
    (GOOD_OUTPUT.replace("0.283263", "0.28x263"), "unparsed OpenSTA output line 1"),
    (GOOD_OUTPUT.replace("arrival 0.250426 ", "arrival  "), "unparsed OpenSTA output line 3"),
    (GOOD_OUTPUT.replace("slew 0.024145", "slew"), "unparsed OpenSTA output line 1"),
    (GOOD_OUTPUT.replace("slack 1.41", "slack 1.4x1"), "unparsed OpenSTA output line 2"),
    (GOOD_OUTPUT.replace("slack none", "slack"), "unparsed OpenSTA output line 4"),
    ("path rise arrival 0.283263 slew 0.024145\npath rise slack 1.41\n", "no fall arrival or slack"),
    (GOOD_OUTPUT.replace("path rise slack 1.41\n", ""), "no rise slack"),
    ("", "no rise arrival or slack"),
    (GOOD_OUTPUT + "path rise arrival 0.3 slew 0.02\n", "rise edge's arrival and slew twice"),
    (GOOD_OUTPUT + "path fall slack 0.9\n", "fall edge's slack twice"),
])
def test_garbled_or_missing_output_fails(text, message):
    with pytest.raises(paths.PathError, match=message):
        paths.parse_sta(text)


# comparison bound, with OpenSTA above and below ngspice

@pytest.mark.parametrize("sta,passed", [(109.9e-12, True), (110.1e-12, False),
                                        (90.1e-12, True), (89.9e-12, False)])
def test_bound_in_both_directions(sta, passed):
    items = paths.compare({"rise": sta, "fall": 100e-12}, {"rise": 100e-12, "fall": 100e-12})
    print(items[0]["figures"])
    assert items[0]["passed"] is passed
    assert items[1]["passed"]
    assert items[0]["error"] == pytest.approx(sta / 100e-12 - 1)


# setup slack items, with and without a setup check, in both orders

@pytest.mark.parametrize("rise, fall", [(1.2e-9, None), (None, 1.2e-9)])
def test_slack_items_fail_where_no_setup_check_holds(rise, fall):
    items = paths.slack_items({"rise": {"slack": rise}, "fall": {"slack": fall}})
    for item in items:
        print(item["name"], item["figures"])
    assert [item["passed"] for item in items] == [rise is not None, fall is not None]
    assert "1200.00 ps against a 2 ns clock" in items[0 if rise is not None else 1]["figures"]


# OpenSTA runs

def test_sta_reads_the_kit_flip_flop(kit_files):
    library, _ = kit_files
    results = paths.sta_results(library, paths.SLEW)
    arrivals = {edge: values["arrival"] for edge, values in results.items()}
    print(f"OpenSTA rise {arrivals['rise'] * 1e12:.2f} ps, fall {arrivals['fall'] * 1e12:.2f} ps, "
          f"slacks {results['rise']['slack']} and {results['fall']['slack']} s")
    assert 0 < arrivals["fall"] < arrivals["rise"] < 1e-9

    # the kit's setup tables give a slack at ff2/D, below the 2 ns period less the arrival
    for values in results.values():
        assert 0 < values["slack"] < paths.PERIOD - values["arrival"]


def test_library_without_setup_tables_gives_no_slack(kit_files, tmp_path):
    library, _ = kit_files
    text = library.read_text()
    assert "timing_type : setup_rising;" in text
    stripped = tmp_path / "no_setup.lib"
    stripped.write_text(text.replace("timing_type : setup_rising;", "timing_type : hold_rising;"))
    results = paths.sta_results(stripped, paths.SLEW)
    print(results)
    assert results["rise"]["slack"] is None and results["fall"]["slack"] is None


def test_sta_fails_on_a_library_without_the_cell():
    with pytest.raises(paths.PathError, match="sta exit 1"):
        paths.sta_arrivals(INVERTER_ONLY, paths.SLEW)


def test_sta_fails_on_a_garbled_library():
    with pytest.raises(paths.PathError, match="garbled.lib"):
        paths.sta_arrivals(CASES / "garbled.lib", paths.SLEW)


def test_missing_sta_fails(monkeypatch, kit_files):
    library, _ = kit_files
    monkeypatch.setenv("PATH", "")
    with pytest.raises(paths.PathError, match="sta is not on PATH"):
        paths.run_sta(library, 0.1)


def test_missing_library_fails(tmp_path, kit_files):
    _, netlist = kit_files
    with pytest.raises(paths.PathError, match="missing.lib"):
        paths.check(tmp_path / "missing.lib", CORNER, netlist)


def test_missing_netlist_fails(tmp_path, kit_files):
    library, _ = kit_files
    with pytest.raises(paths.PathError, match="netlist .* not found"):
        paths.check(library, CORNER, tmp_path / "missing.sp")


def test_netlist_without_the_cell_fails(tmp_path, kit_files):
    library, _ = kit_files
    netlist = tmp_path / "inverter.sp"
    netlist.write_text(kit.subcircuit("sg13g2_inv_1"))
    with pytest.raises(paths.PathError, match="holds no subcircuit sg13g2_dfrbp_2"):
        paths.check(library, CORNER, netlist)


# ngspice runs

def test_deck_wires_both_instances(kit_files):
    library, netlist = kit_files
    deck = paths.render(netlist, corners.get(CORNER, paths.LIMITS), paths.SLEW, paths.library_header(library))
    assert ".lib cornerMOSlv.lib mos_tt" in deck
    assert ".temp 25" in deck
    assert "Xff1 ff2_d ff1_qn clk d reset_b VDD VSS sg13g2_dfrbp_2" in deck
    assert "Xff2 q ff2_qn clk ff2_d reset_b VDD VSS sg13g2_dfrbp_2" in deck

    # a 0.1 ns transition between 20% and 80% is a full ramp of 0.1/0.6 ns
    assert "4e-09 0 4.16667e-09 1.2" in deck


def test_smaller_step_agrees(kit_files):
    library, netlist = kit_files
    corner = corners.get(CORNER, paths.LIMITS)
    header = paths.library_header(library)
    print("running the path at 2.5 ps and 1.25 ps steps")
    coarse = paths.simulate(netlist, corner, paths.SLEW, header, paths.MAX_STEP)
    fine = paths.simulate(netlist, corner, paths.SLEW, header, paths.MAX_STEP / 2)
    for edge in ("rise", "fall"):
        change = coarse[edge] / fine[edge] - 1
        print(f"{edge}: {coarse[edge] * 1e12:.3f} ps at 2.5 ps, {fine[edge] * 1e12:.3f} ps at 1.25 ps, "
              f"change {change * 100:+.4f}%")
        assert abs(change) <= 0.005


@pytest.mark.miss("miss:kit-path-tables")
def test_kit_flip_flop_end_to_end(kit_files):
    # The kit's tables were not made by this project, so a miss here says
    # nothing about its own libraries. The bound stays at 10% all the same.
    library, netlist = kit_files
    items = paths.check(library, CORNER, netlist)
    for item in items:
        print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}")
    assert [item["passed"] for item in items[:2]] == [True, True]


def test_command_fails_on_missing_netlist(capsys, tmp_path, kit_files):
    library, _ = kit_files
    status, out = run_command("--path-library", str(library), "--corner", CORNER,
                              "--path-netlist", str(tmp_path / "missing.sp"), capsys=capsys)
    assert status == 1
    assert out.startswith("FAIL path: could not run: netlist")
    assert out.splitlines()[-1] == "VERIFY FAIL: path"


def test_command_fails_on_unknown_corner(capsys, kit_files):
    library, netlist = kit_files
    status, out = run_command("--path-library", str(library), "--corner", "nocorner",
                              "--path-netlist", str(netlist), capsys=capsys)
    assert status == 1
    assert "FAIL path: could not run: corner 'nocorner'" in out
