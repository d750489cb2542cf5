# Recipe timing of a mapped latch

import os
import subprocess

import pytest

from goagelib import kit, project
from goagelib.liberty import find, get, merge_files, parse, write_file
from goagelib.verify import beside_kit, mapping
from goagelib.verify.paths import run_script

SCRIPT = project.ROOT / "sta" / "latch_check.tcl"
MAP_SCRIPT = project.ROOT / "sta" / "map.tcl"
DESIGN = project.ROOT / "sta" / "designs" / "map.v"
CORNERS = {"fresh": "typ_1p20V_25C", "aged": "typ_1p20V_25C_eol"}

# setup and hold lookups of the latch, each block named by its kind in place of the instance
ARCS = (
    {"name": "setup", "from": "setup/GATE", "to": "setup/D", "side": "goagelib", "cell": "sg13g2_dlhrq_1",
     "timing_type": "setup_falling"},
    {"name": "hold", "from": "hold/GATE", "to": "hold/D", "side": "goagelib", "cell": "sg13g2_dlhrq_1",
     "timing_type": "hold_falling"},
)


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    """Merged libraries of both corners, and the design mapped on the fresh one."""
    folder = tmp_path_factory.mktemp("recipe")
    merged = {}
    for side, corner in CORNERS.items():
        merged[side] = folder / f"{corner}.lib"
        inputs = sorted((project.LIBRARIES / corner).glob("*.lib"))
        print(f"merging {len(inputs)} files of {corner}")
        merge_files(merged[side], inputs)

    # map the design as a user would, with the netlist written out
    netlist = folder / "map_mapped.v"
    environment = dict(os.environ, TMPDIR="/tmp", GOAGELIB_MAP_LIBERTY=str(merged["fresh"]),
                       GOAGELIB_MAP_KIT_LIBERTY=str(kit.liberty_path(CORNERS["fresh"])),
                       GOAGELIB_MAP_DESIGN=str(DESIGN), GOAGELIB_MAP_STAT=str(folder / "stat.json"),
                       GOAGELIB_MAP_NETLIST=str(netlist))
    print(f"mapping {DESIGN.name} with {MAP_SCRIPT.name}")
    run = subprocess.run([mapping.yosys_program(), "-q", "-c", str(MAP_SCRIPT)], env=environment, cwd=folder,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert netlist.is_file(), "map.tcl wrote no netlist"
    return merged, netlist


def test_recipe_times_the_mapped_latch(libraries):
    merged, netlist = libraries
    kit_library = kit.liberty_path(CORNERS["fresh"])

    # time the mapped design through the recipe
    print(f"timing {netlist.name} beside {kit_library.name}")
    text = run_script(SCRIPT, merged["fresh"], {
        "GOAGELIB_LATCH_KIT": str(kit_library), "GOAGELIB_LATCH_FRESH": str(merged["fresh"]),
        "GOAGELIB_LATCH_AGED": str(merged["aged"]), "GOAGELIB_LATCH_DESIGN": str(netlist)},
        beside_kit.BesideKitError)
    output = beside_kit.parse_output(text, ARCS)
    for (corner, kind), slack in sorted(output["slacks"].items()):
        print(f"  {corner} {kind} slack at the latch's D {slack:.4f} ns")

    # compare each lookup with goagelib's own table at OpenSTA's slews
    trees = {"kit": (parse(kit_library), str(kit_library))}
    trees.update({side: (parse(path), str(path)) for side, path in merged.items()})
    items = beside_kit.compare(output, trees, "kit_first", ARCS)
    for item in items:
        print(f"  {'pass' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}")
    assert len(items) == 4 and all(item["passed"] for item in items)


def test_recipe_refuses_the_latch_without_its_constraints(libraries, tmp_path):
    # drop the latch's setup group from the aged library, as a table left out would
    merged, netlist = libraries
    library = parse(merged["aged"])
    pin = find(find(library, "cell", "sg13g2_dlhrq_1"), "pin", "D")
    setups = [timing for timing in pin.groups("timing") if str(get(timing, "timing_type")) == "setup_falling"]
    assert len(setups) == 1, f"found {len(setups)} setup_falling groups in the aged library, not one"
    pin.items.remove(setups[0])
    aged = tmp_path / "typ_1p20V_25C_eol.lib"
    write_file(aged, library)

    # the recipe must stop and name the group left out
    print("timing with the latch's setup group left out of the aged library")
    with pytest.raises(beside_kit.BesideKitError) as refusal:
        run_script(SCRIPT, merged["fresh"], {
            "GOAGELIB_LATCH_KIT": str(kit.liberty_path(CORNERS["fresh"])),
            "GOAGELIB_LATCH_FRESH": str(merged["fresh"]), "GOAGELIB_LATCH_AGED": str(aged),
            "GOAGELIB_LATCH_DESIGN": str(netlist)}, beside_kit.BesideKitError)
    print(refusal.value)
    assert "sg13g2_dlhrq_1 at corner aged" in str(refusal.value)
    assert "setup" in str(refusal.value)
