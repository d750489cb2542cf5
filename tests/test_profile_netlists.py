# Aged netlists tied to their mission profile

import json
import re

import pytest

from goagelib import __main__ as command_line
from goagelib import cache, corners, kit, project
from goagelib.aging import netlist, stress
from goagelib.char import commands as char_commands
from goagelib.liberty import cell_library

CELL = "sg13g2_dlhrq_1"
AGED = "typ_1p20V_25C_eol"


def made_up_result(folder, profile_name, tsp):
    """Stress result of CELL under a profile, every device at one stress probability."""
    profile = stress.load_profile(profile_name)
    devices = {device.name: {"tsp": tsp} for device in netlist.devices(kit.subcircuit(CELL))}
    path = stress.result_path(CELL, profile.name, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"probabilities": stress.profile_record(profile), "devices": devices}))
    return path


@pytest.fixture
def aged_under_default(tmp_path):
    """Stress results of both profiles, and the aged netlist written under the default one."""
    made_up_result(tmp_path / "stress", "default", 0.5)
    made_up_result(tmp_path / "stress", "reset_rarely", 0.9)
    shifts = stress.stored_shifts(CELL, stress.load_profile("default"), tmp_path / "stress")
    [path] = netlist.write_netlists([CELL], {AGED: corners.get(AGED)}, {CELL: shifts}, kit.KIT,
                                    tmp_path / "netlist", profile="default")
    print(f"aged netlist {path} under profile default")
    return path, shifts, stress.stored_shifts(CELL, stress.load_profile("reset_rarely"), tmp_path / "stress")


def test_matching_profile_is_taken(aged_under_default):
    path, shifts, _ = aged_under_default
    netlist.check_aged(path, "default", shifts)
    assert f"* shift table sha256: {netlist.shift_digest(shifts)}" in path.read_text()


def test_other_profile_is_refused(aged_under_default):
    path, _, rarely = aged_under_default
    with pytest.raises(netlist.NetlistError, match="under profile default, not reset_rarely") as refusal:
        netlist.check_aged(path, "reset_rarely", rarely)
    print(refusal.value)


def test_same_name_other_shifts_is_refused(aged_under_default):
    path, _, rarely = aged_under_default
    with pytest.raises(netlist.NetlistError, match="other shifts than the stress result") as refusal:
        netlist.check_aged(path, "default", rarely)
    print(refusal.value)


def test_edited_source_is_refused(aged_under_default):
    path, shifts, _ = aged_under_default
    text = path.read_text()
    edited = re.sub(r"^(VAGE_\S+ \S+ \S+ DC )(\S+)$", lambda found: found.group(1) + "0.5", text, count=1,
                    flags=re.MULTILINE)
    assert edited != text
    path.write_text(edited)
    with pytest.raises(netlist.NetlistError, match="other shifts than its banner") as refusal:
        netlist.check_aged(path, "default", shifts)
    print(refusal.value)


def test_netlist_without_stamp_is_refused(aged_under_default):
    path, shifts, _ = aged_under_default
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("* profile:")))
    with pytest.raises(netlist.NetlistError, match="names no profile") as refusal:
        netlist.check_aged(path, "default", shifts)
    print(refusal.value)


def test_result_of_other_probabilities_is_refused(tmp_path):
    path = made_up_result(tmp_path, "default", 0.5)
    record = json.loads(path.read_text())
    record["probabilities"]["default"] = 0.25
    path.write_text(json.dumps(record))
    with pytest.raises(stress.StressError, match="other probabilities") as refusal:
        stress.stored_shifts(CELL, stress.load_profile("default"), tmp_path)
    print(refusal.value)
    with pytest.raises(stress.StressError, match="netlists --profile reset_rarely"):
        stress.stored_shifts(CELL, stress.load_profile("reset_rarely"), tmp_path)


def test_characterize_refuses_netlist_of_other_profile(aged_under_default, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", kit.KIT)
    monkeypatch.setattr(char_commands.aged_netlist, "OUTPUT_ROOT", tmp_path / "netlist")
    monkeypatch.setattr(stress, "OUTPUT_ROOT", tmp_path / "stress")
    monkeypatch.setattr(cache, "CACHE_ROOT", tmp_path / "cache")
    status = command_line.main(["characterize", "--cells", CELL, "--corners", AGED, "--profile", "reset_rarely",
                                "--out", str(tmp_path / "lib")])
    error = capsys.readouterr().err
    print(f"status {status}: {error.strip()}")
    assert status == command_line.INPUT_STATUS
    assert len(error.strip().splitlines()) == 1
    assert "under profile default, not reset_rarely" in error
    assert not (tmp_path / "lib").exists() and not (tmp_path / "cache").exists()


def test_stress_results_are_kept_by_profile(tmp_path, monkeypatch):
    """A second profile's analysis leaves the first one's result in place."""
    monkeypatch.setattr(cache, "CACHE_ROOT", tmp_path / "cache")
    for name in ("default", "reset_rarely"):
        stress.analyse_cell(CELL, project.PROFILES / f"{name}.toml", output_root=tmp_path / "stress")
    default = json.loads(stress.result_path(CELL, "default", tmp_path / "stress").read_text())
    rarely = json.loads(stress.result_path(CELL, "reset_rarely", tmp_path / "stress").read_text())
    print(f"RESET_B probability {default['probabilities']['pins']} and {rarely['probabilities']['pins']}")
    assert default["profile"] == "default" and rarely["profile"] == "reset_rarely"
    assert default["probabilities"]["pins"] == {} and rarely["probabilities"]["pins"] == {"RESET_B": 0.999}
    assert default["devices"] != rarely["devices"]


def profile_lines(cell, profile, stress_root):
    """Profile lines of the header comment of a library of the cell at the aged corner."""
    record = char_commands.aging_record(cell, profile, stress_root)
    text = cell_library.comment(cell, corners.get(AGED), "test run", "aged.sp", record)
    return [line.strip().removesuffix(" */") for line in text.splitlines()
            if "profile" in line.lower() or "sha256" in line]


def test_profile_lines_name_probabilities_and_digest(tmp_path, monkeypatch):
    """A library names its profile's probabilities and shift digest, and a changed copy of the profile gives others."""
    monkeypatch.setattr(cache, "CACHE_ROOT", tmp_path / "cache")
    rarely = project.PROFILES / "reset_rarely.toml"
    stress.analyse_cell(CELL, rarely, output_root=tmp_path / "stress")
    shifts = stress.stored_shifts(CELL, stress.load_profile(rarely), tmp_path / "stress")
    lines = profile_lines(CELL, stress.load_profile(rarely), tmp_path / "stress")
    print("\n".join(lines))
    assert "Mission profile reset_rarely, probability high: D 0.5, GATE 0.5, RESET_B 0.999, IQ 0.5" in lines
    assert f"Shift table sha256: {netlist.shift_digest(shifts)}" in lines

    # change one probability of a copy under the same name, in another folder
    copy = tmp_path / "copy" / "reset_rarely.toml"
    copy.parent.mkdir()
    copy.write_text(rarely.read_text().replace("RESET_B = 0.999", "RESET_B = 0.99"))
    stress.analyse_cell(CELL, copy, output_root=tmp_path / "copy_stress")
    changed = profile_lines(CELL, stress.load_profile(copy), tmp_path / "copy_stress")
    print("\n".join(changed))
    assert "Mission profile reset_rarely, probability high: D 0.5, GATE 0.5, RESET_B 0.99, IQ 0.5" in changed
    digests = [line for line in lines + changed if line.startswith("Shift table sha256:")]
    assert len(digests) == 2 and digests[0] != digests[1]
