# Command line on bad input

import os
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from goagelib import __main__ as command_line
from goagelib import corners, kit, project
from goagelib.aging import stress
from goagelib.char import commands as char_commands
from goagelib.liberty import cell_library
from goagelib.verify import commands as verify_commands

from test_cell_library import AGING, dfrbp_data

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "command_line"
COMMITTED = ROOT / "lib" / "typ_1p20V_25C" / "sg13g2_dfrbp_2.lib"
CORNER = "typ_1p20V_25C"


@pytest.fixture(autouse=True)
def supported_kit(monkeypatch, tmp_path):
    """Name the supported kit, as CI does, and keep every cache entry in a temporary folder."""
    monkeypatch.setenv("PDK", kit.KIT)
    monkeypatch.setenv("GOAGELIB_CACHE", str(tmp_path / "cache"))


def refused(argv, capsys):
    """Run a command that must refuse its input, and return its one error line."""
    status = command_line.main(argv)
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    print(f"goagelib {' '.join(argv)}: status {status}, {captured.err.strip()}")
    assert status == command_line.INPUT_STATUS
    assert len(lines) == 1, captured.err
    assert lines[0].startswith("error: ")
    return lines[0]


def environment(**values):
    """Environment of a command run in a child process, with the supported kit."""
    return {**os.environ, "PDK": kit.KIT, "PYTHONPATH": str(ROOT), **values}


# Cells and kits

def test_cell_not_in_kit(capsys):
    for argv in (["characterize", "--cells", "nokit_cell", "--corners", CORNER],
                 ["netlists", "--cells", "nokit_cell", "--corners", CORNER],
                 ["stress", "nokit_cell"]):
        line = refused(argv, capsys)
        assert "nokit_cell" in line and "not in the kit" in line


def test_unbuilt_netlist_is_told_from_a_missing_cell(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(char_commands.aged_netlist, "OUTPUT_ROOT", tmp_path / "netlist")
    line = refused(["characterize", "--cells", "sg13g2_dfrbp_2", "--corners", CORNER], capsys)
    assert "not built yet" in line and "goagelib netlists --cells sg13g2_dfrbp_2" in line
    assert not (tmp_path / "cache").exists()


def test_kit_missing_under_pdk_root(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    line = refused(["netlists", "--cells", "sg13g2_dfrbp_2", "--corners", CORNER], capsys)
    assert str(tmp_path) in line and kit.KIT in line


@pytest.mark.parametrize("argv", [
    ["parse", str(COMMITTED)],
    ["stress", "sg13g2_dlhrq_1"],
    ["netlists", "--cells", "sg13g2_dlhrq_1", "--corners", CORNER],
    ["characterize", "--cells", "sg13g2_dlhrq_1", "--corners", CORNER],
    ["verify", "--only", "hidden", "--hidden-libraries", str(COMMITTED)],
])
def test_foreign_kit_in_environment(argv, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    line = refused(argv, capsys)
    assert line == ("error: PDK in the environment names kit 'nokit', which goagelib does not support: "
                    f"set PDK={kit.KIT} or unset it")
    assert not (tmp_path / "cache").exists()


def test_foreign_kit_in_specification(tmp_path):
    """A checkout whose specification names another kit refuses every command before any run."""
    checkout = tmp_path / "checkout"
    for folder in ("goagelib", "cells", "profiles", "decks", "templates", "signoff"):
        shutil.copytree(ROOT / folder, checkout / folder)
    limits = checkout / "signoff" / "goagelib.limits.toml"
    limits.write_text(limits.read_text().replace(f'kit = "{kit.KIT}"', 'kit = "nokit"'))
    for argv in (["stress", "sg13g2_dlhrq_1"],
                 ["netlists", "--cells", "sg13g2_dlhrq_1"],
                 ["characterize", "--cells", "sg13g2_dlhrq_1", "--corners", CORNER]):
        run = subprocess.run([sys.executable, "-m", "goagelib", *argv], cwd=checkout, capture_output=True,
                             text=True, env=environment(PYTHONPATH=str(checkout),
                                                        GOAGELIB_CACHE=str(tmp_path / "cache")))
        print(f"goagelib {' '.join(argv)}: status {run.returncode}, {run.stderr.strip()}")
        assert run.returncode == command_line.INPUT_STATUS
        assert run.stderr.strip() == (f"error: specification {limits} names kit 'nokit', which goagelib "
                                      f"does not support: it reads only {kit.KIT}")
    assert not (tmp_path / "cache").exists()
    assert not (checkout / "build").exists()


# Mission profiles

@pytest.mark.parametrize("name, words", [
    ("probability_above_one.toml", "outside [0, 1]"),
    ("unknown_pin.toml", "no cell description has"),
    ("no_default.toml", "no default probability"),
])
def test_bad_profile(name, words, capsys, tmp_path):
    for argv in (["stress", "sg13g2_dfrbp_2", "--profile", str(CASES / name)],
                 ["netlists", "--cells", "sg13g2_dfrbp_2", "--profile", str(CASES / name)]):
        line = refused(argv, capsys)
        assert name in line and words in line
    assert not (tmp_path / "cache").exists()


def test_profile_by_name_or_path():
    from goagelib.aging import stress

    print(f"default profile {stress.DEFAULT_PROFILE}")
    assert stress.profile_path("reset_rarely") == project.PROFILES / "reset_rarely.toml"
    assert stress.profile_path("reset_rarely.toml") == project.PROFILES / "reset_rarely.toml"
    assert stress.profile_path(str(CASES / "no_default.toml")) == CASES / "no_default.toml"
    with pytest.raises(stress.StressError, match="nokit_profile"):
        stress.profile_path("nokit_profile")


# Liberty inputs

def padded(path, size):
    """Copy of the committed per-cell file, padded by a comment to exactly size bytes."""
    text = COMMITTED.read_text()
    filler = size - len(text.encode()) - len("/*  */\n")
    assert filler > 0
    path.write_text(text + "/* " + "x" * filler + " */\n")
    assert path.stat().st_size == size
    return path


def test_merge_refuses_oversized_cell_file(capsys, tmp_path):
    budget = cell_library.BYTE_BUDGET
    over = padded(tmp_path / "over.lib", budget + 1)
    line = refused(["merge", "-o", str(tmp_path / "merged.lib"), str(over)], capsys)
    assert str(over) in line and f"{budget + 1} bytes" in line
    assert not (tmp_path / "merged.lib").exists()

    # a file of exactly the budget is merged
    at = padded(tmp_path / "at.lib", budget)
    status = command_line.main(["merge", "-o", str(tmp_path / "merged.lib"), str(at)])
    print(f"file of {budget} bytes merged with status {status}")
    assert status == 0


def test_characterize_reports_oversized_cell(capsys, monkeypatch, tmp_path):
    data = dict(dfrbp_data(7), runs=0, points=0.0, steps=0, constraints=[], hidden=[])
    for result in data["arcs"]:
        result.worst_error = {"slew": None, "load": None}
    monkeypatch.setattr(char_commands, "checked_netlist", lambda cell, corner, profile: tmp_path / "cell.sp")
    monkeypatch.setattr(char_commands, "aging_record", lambda cell, profile: AGING)
    monkeypatch.setattr(char_commands.characterize, "characterize", lambda *arguments, **options: data)
    monkeypatch.setattr(cell_library, "BYTE_BUDGET", 1000)
    line = refused(["characterize", "--cells", "sg13g2_dfrbp_2", "--corners", "typ_1p20V_25C_eol",
                    "--out", str(tmp_path / "lib")], capsys)
    assert "sg13g2_dfrbp_2 at typ_1p20V_25C_eol" in line and "1000 byte budget" in line
    assert not (tmp_path / "lib").exists()


def test_sample_prints_the_summed_time_points(capsys, monkeypatch, tmp_path):
    # the constraint searches report their own point count, which must not
    # stand in for the time points
    data = dict(dfrbp_data(7), runs=2540, points=2.039e6, steps=2446000, hidden=[],
                constraints=[{"constraint": {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
                              "search": {"runs": 1759, "points": 419}}])
    for result in data["arcs"]:
        result.worst_error = {"slew": None, "load": None}
    monkeypatch.setattr(char_commands, "checked_netlist", lambda cell, corner, profile: tmp_path / "cell.sp")
    monkeypatch.setattr(char_commands, "aging_record", lambda cell, profile: AGING)
    asked = []
    monkeypatch.setattr(char_commands.characterize, "characterize",
                        lambda *arguments, **options: asked.append(options) or data)
    monkeypatch.setattr(char_commands, "SAMPLE_OUT", tmp_path / "sample")
    monkeypatch.setattr(char_commands.cell_library, "write", lambda *arguments: 1000)
    status = command_line.main(["sample", "-j", "2"])
    line = [line for line in capsys.readouterr().out.splitlines() if line.startswith("sample:")][0]
    print(line)
    assert status == 0
    assert "2540 simulator runs of 2.039 million time points" in line and "2.446 million steps" in line

    # the sample leaves the searches at unseen points to make verify, and characterize runs them
    assert asked and all(options["unseen"] is False for options in asked)
    monkeypatch.setattr(char_commands, "run_command", lambda *arguments: "goagelib characterize")
    char_commands.build(["sg13g2_dfrbp_2"], ["typ_1p20V_25C"], tmp_path / "lib", 2, "default")
    assert asked[-1]["unseen"] is True


def stray_token_library(tmp_path):
    """Committed library with one stray token in its header."""
    path = tmp_path / "stray.lib"
    path.write_text(COMMITTED.read_text().replace("delay_model : table_lookup;",
                                                  "delay_model : table_lookup;\nstray", 1))
    return path


@pytest.mark.parametrize("check", verify_commands.CHECKS)
def test_verify_reads_every_library_first(check, capsys, tmp_path):
    library = str(stray_token_library(tmp_path))
    status = command_line.main(["verify", "--only", check, "--corner", CORNER, "--fresh", library, "--aged", library,
                                "--libraries", library, "--path-library", library, "--constraint-library", library,
                                "--hidden-libraries", library, "--power-library", library,
                                "--kit-power-libraries", library, "--sta-power-library", library,
                                "--beside-fresh", library, "--beside-aged", library])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert f"FAIL {check}: could not run: {library}" in output
    assert output.strip().splitlines()[-1] == f"VERIFY FAIL: {check}"


def test_verify_glob_that_matches_nothing(capsys, tmp_path):
    status = command_line.main(["verify", "--only", "hidden", "--hidden-libraries", str(tmp_path / "*.lib")])
    output = capsys.readouterr().out
    print(output)
    assert status == 1 and "matches no file" in output


# Output and help

def test_parse_into_closed_pipe():
    """A reader that is gone before the first line ends the command quietly."""
    child = subprocess.Popen([sys.executable, "-m", "goagelib", "parse", str(COMMITTED)], cwd=ROOT,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, env=environment())
    child.stdout.close()
    error = child.stderr.read().decode()
    status = child.wait(timeout=60)
    print(f"status {status}, standard error {error!r}")
    assert status == 0
    assert error == ""


def test_commands_from_another_folder(tmp_path):
    """Commands find the project's files from any folder."""
    for argv in (["verify", "--only", "hidden", "--hidden-libraries", str(COMMITTED)],
                 ["netlists", "--cells", "sg13g2_dlhrq_1", "--corners", CORNER]):
        run = subprocess.run([sys.executable, "-m", "goagelib", *argv], cwd=tmp_path, capture_output=True,
                             text=True, env=environment(), timeout=300)
        print(f"goagelib {' '.join(argv)} in {tmp_path}: status {run.returncode}")
        print(run.stdout[-400:], run.stderr[-400:])
        assert run.returncode == 0
    assert (project.BUILD / "netlist" / CORNER / "sg13g2_dlhrq_1.sp").exists()
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name", ["stress", "netlists", "characterize", "sample"])
def test_help_lists_corners_cells_and_defaults(name, capsys):
    with pytest.raises(SystemExit):
        command_line.main([name, "--help"])
    text = " ".join(capsys.readouterr().out.split())
    print(text)
    usage, _, rest = text.partition(" options: ")
    assert len(usage.split(". ")) > 1, "no description"
    for corner in corners.load():
        assert corner in rest
    for cell in corners.described_cells():
        assert cell in rest
    if name != "stress":
        assert f"(default: the core count, {os.cpu_count()})" in text


def test_run_line_names_one_cell_and_corner():
    """The header's command is the same however many cells and corners a run took."""
    for corner in ("typ_1p20V_25C", "typ_1p20V_25C_eol"):
        found = char_commands.run_command("sg13g2_dfrbp_2", corner, "default")
        print(found)
        assert found == f"goagelib characterize --cells sg13g2_dfrbp_2 --corners {corner}"
    found = char_commands.run_command("sg13g2_dfrbp_2", "typ_1p20V_25C_eol", "reset_rarely")
    assert found.endswith("--corners typ_1p20V_25C_eol --profile reset_rarely")
    assert char_commands.run_command("sg13g2_dfrbp_2", "typ_1p20V_25C", "reset_rarely").endswith(CORNER)
    by_path = char_commands.run_command("sg13g2_dfrbp_2", "typ_1p20V_25C_eol", ROOT / "profiles" / "reset_rarely.toml")
    assert by_path == found


def run_line_profile(run, folder, monkeypatch):
    """Profile file that a Run: line's command reads when started in a folder."""
    monkeypatch.chdir(folder)
    arguments = command_line.parser().parse_args(shlex.split(run)[1:])
    return stress.profile_path(arguments.profile).resolve()


@pytest.mark.parametrize("name", ["auto_mission.toml", "default.toml", "with space.toml"])
def test_run_line_of_a_profile_outside_profiles_works_from_any_folder(tmp_path, monkeypatch, name):
    """A profile given by a path relative to one folder is named in the Run: line by its whole path."""
    home, elsewhere = tmp_path / "mission", tmp_path / "elsewhere"
    home.mkdir()
    elsewhere.mkdir()
    (home / name).write_text("default = 0.5\n\n[pins]\nRESET_B = 0.95\n")
    monkeypatch.chdir(home)
    run = char_commands.run_command("sg13g2_dfrbp_2", "typ_1p20V_25C_eol", name)
    print(f"profile {name} given in {home}: {run}")
    for folder in (home, elsewhere, ROOT):
        assert run_line_profile(run, folder, monkeypatch) == (home / name).resolve()


def test_committed_files_name_their_own_command():
    for path in sorted((ROOT / "lib").glob("*/*.lib")):
        line = path.read_text().splitlines()[1].strip()
        wanted = f"Run: goagelib characterize --cells {path.stem} --corners {path.parent.name}"
        print(f"{path.relative_to(ROOT)}: {line}")
        assert line == wanted


# Degradation report

def test_report_refuses_a_missing_aged_library_before_any_run(tmp_path):
    root = tmp_path / "lib"
    shutil.copytree(ROOT / "tests" / "cases" / "report" / "lib", root)
    (root / "typ_1p20V_25C_eol" / "report_cell.lib").unlink()
    run = subprocess.run([sys.executable, "-m", "goagelib", "report", "--libraries", str(root),
                          "--out", str(tmp_path / "report")], cwd=ROOT, capture_output=True, text=True,
                         env=environment(GOAGELIB_CACHE=str(tmp_path / "cache")), timeout=120)
    print(f"status {run.returncode}, {run.stderr.strip()}")
    assert run.returncode == command_line.INPUT_STATUS
    fresh, aged = root / "typ_1p20V_25C" / "report_cell.lib", root / "typ_1p20V_25C_eol" / "report_cell.lib"
    assert run.stderr.strip() == f"error: report_cell has a fresh library {fresh} but no aged library {aged}"
    assert not (tmp_path / "cache").exists()
    assert not (tmp_path / "report").exists()
