import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FRAGMENT = ROOT / "block" / "bolt.mk"
HOOK = ROOT / "block" / "bolt_dont_touch.tcl"
CASES = ROOT / "tests" / "cases" / "block"
CELLS = ["DLYS2_1", "DLYS4_1", "PDLY2_1"]
LIBS = {"TYP": "lib/bolt_typ_1p20V_25C.lib", "SLOW": "lib/bolt_slow_1p08V_125C.lib",
        "FAST": "lib/bolt_fast_1p32V_m40C.lib"}
VIEWS = [f"build/{kind}/{cell}.{kind}" for cell in CELLS for kind in ("lef", "gds")]

# A block's config.mk, which ORFS includes with make running in its flow folder.
TARGETS = """
show:
\t@env | grep -E '^(ADDITIONAL_[A-Z_]+|DONT_USE_CELLS|BOLT_[A-Z_]+|PRE_FLOORPLAN_TCL)=' | sort

do-yosys:
\t@echo "DONT_USE_CELLS=$$DONT_USE_CELLS"

hook:
\t@openroad -no_init -no_splash -exit {driver}
"""
# variables of the fragment and of make itself that the test's own environment must not lend
SCRUBBED = ("ADDITIONAL_", "BOLT_", "DONT_USE_CELLS", "PRE_FLOORPLAN_TCL", "MAKE", "MFLAGS", "GNUMAKEFLAGS")


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def environment(**extra) -> dict:
    kept = {name: value for name, value in os.environ.items() if not name.startswith(SCRUBBED)}
    return dict(kept, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), **extra)


def run(command: list, folder: Path, timeout: int = 120, **extra) -> subprocess.CompletedProcess:
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env=environment(**extra))
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} did not finish within {timeout} s")


def write_config(team: Path, bolt_root, include, before: str = "") -> Path:
    team.mkdir(parents=True, exist_ok=True)
    config = team / "config.mk"
    config.write_text(f"BOLT_ROOT = {bolt_root}\n{before}include {include}\n"
                      + TARGETS.format(driver=CASES / "hook.tcl"))
    return config


def make(config: Path, target: str, flow: Path, *arguments, **extra) -> subprocess.CompletedProcess:
    flow.mkdir(parents=True, exist_ok=True)
    return run([tool("make"), "--no-print-directory", "-f", str(config), target, *arguments], flow, **extra)


def exported(result: subprocess.CompletedProcess) -> dict:
    assert result.returncode == 0, result.stdout + result.stderr
    return dict(line.split("=", 1) for line in result.stdout.splitlines())


def one_error(result: subprocess.CompletedProcess) -> str:
    # make prints the $(error) text as its only line and runs no recipe
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and "***" in lines[0], result.stderr
    return lines[0]


def require_views():
    missing = [view for view in VIEWS if not (ROOT / view).is_file()]
    if missing:
        pytest.fail(f"the checkout has no {', '.join(missing)}; run make cells in {ROOT}")


def clone(tmp_path: Path) -> Path:
    checkout = tmp_path / "clone"
    result = run([tool("git"), "clone", "-q", str(ROOT), str(checkout)], tmp_path)
    assert result.returncode == 0, result.stderr
    assert all((checkout / lib).is_file() for lib in LIBS.values()) and not (checkout / "build").exists()
    return checkout


def files(folder: Path) -> list:
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def hook_lines(result: subprocess.CompletedProcess) -> tuple:
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    lines = result.stdout.splitlines()
    counts = {line.split()[-1]: int(line.split()[1]) for line in lines if line.startswith("dont_touch: ")}
    instances = [line.split()[1:] for line in lines if line.startswith("instance ")]
    return lines, counts, instances


# VIEWS AND HOOK
def test_fragment_exports_the_views_and_its_hook(tmp_path):
    require_views()
    config = write_config(tmp_path / "team", ROOT, "$(BOLT_ROOT)/block/bolt.mk")
    variables = exported(make(config, "show", tmp_path / "flow"))
    assert variables["ADDITIONAL_LEFS"].split() == [str(ROOT / "build" / "lef" / f"{cell}.lef") for cell in CELLS]
    assert variables["ADDITIONAL_GDS"].split() == [str(ROOT / "build" / "gds" / f"{cell}.gds") for cell in CELLS]
    for corner, lib in LIBS.items():
        assert variables[f"ADDITIONAL_{corner}_LIBS"] == str(ROOT / lib)
    assert variables["DONT_USE_CELLS"] == "PDLY2_1"
    assert variables["BOLT_CELLS"].split() == CELLS
    assert variables["PRE_FLOORPLAN_TCL"] == str(HOOK)
    assert variables["BOLT_BLOCK_PRE_FLOORPLAN_TCL"] == ""
    assert exported(make(config, "do-yosys", tmp_path / "flow"))["DONT_USE_CELLS"].split() == [
        "PDLY2_1", "DLYS2_1", "DLYS4_1"]


# RELATIVE CHECKOUT
@pytest.mark.parametrize("relative, flow, meant", [
    ("bolt-stack", "flow", "team/bolt-stack"),
    ("../bolt-stack", "orfs/flow", "bolt-stack"),
])
def test_relative_checkout_is_refused_with_the_path_meant(tmp_path, relative, flow, meant):
    # the relative path reaches the checkout from the flow folder, so make reads the fragment
    flow = tmp_path / flow
    flow.mkdir(parents=True)
    (flow / relative).symlink_to(ROOT)
    config = write_config(tmp_path / "team", relative, "$(BOLT_ROOT)/block/bolt.mk")
    error = one_error(make(config, "show", flow))
    assert f" {tmp_path / meant} " in error
    assert "Set BOLT_ROOT to an absolute path" in error


# UNBUILT CHECKOUT
@pytest.mark.parametrize("built", [[], [view for view in VIEWS if view != "build/gds/PDLY2_1.gds"]])
def test_unbuilt_checkout_is_refused_at_include(tmp_path, built):
    # the clone holds the committed fragment, so the checkout's own is included
    require_views()
    checkout = clone(tmp_path)
    for view in built:
        (checkout / view).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / view, checkout / view)
    before = files(checkout)
    config = write_config(tmp_path / "team", checkout, FRAGMENT)
    error = one_error(make(config, "show", tmp_path / "flow"))
    assert f"Run make cells in {checkout} first" in error
    assert "build/gds/PDLY2_1.gds" in error
    assert files(checkout) == before


def test_checkout_without_its_liberty_is_refused_at_include(tmp_path):
    checkout = clone(tmp_path)
    (checkout / LIBS["SLOW"]).unlink()
    config = write_config(tmp_path / "team", checkout, FRAGMENT)
    error = one_error(make(config, "show", tmp_path / "flow"))
    assert f"BOLT_ROOT {checkout} lacks its committed Liberty {LIBS['SLOW']}" in error


# BLOCK HOOK
@pytest.mark.parametrize("given", ["config.mk", "command line"])
def test_block_hook_is_kept_and_sourced_first(tmp_path, given):
    require_views()
    team = tmp_path / "team"
    team.mkdir()
    own = team / "own_floorplan.tcl"
    own.write_text('puts "block hook ran"\n')
    if given == "config.mk":
        config = write_config(team, ROOT, FRAGMENT, f"BLOCK_FOLDER = {team}\n"
                                                    "export PRE_FLOORPLAN_TCL = $(BLOCK_FOLDER)/own_floorplan.tcl\n")
        arguments = []
    else:
        config = write_config(team, ROOT, FRAGMENT)
        arguments = [f"PRE_FLOORPLAN_TCL={own}"]
    variables = exported(make(config, "show", tmp_path / "flow", *arguments))
    assert variables["PRE_FLOORPLAN_TCL"] == str(HOOK)
    assert variables["BOLT_BLOCK_PRE_FLOORPLAN_TCL"] == str(own)

    tool("openroad")
    result = make(config, "hook", tmp_path / "flow", *arguments, HOOK_NETLIST=str(CASES / "hook.v"), HOOK_TOP="lanes")
    lines, counts, instances = hook_lines(result)
    assert lines.count("block hook ran") == 1
    assert lines.index("block hook ran") < min(index for index, line in enumerate(lines) if line.startswith("dont_touch"))
    assert counts == {cell: 2 for cell in CELLS}
    ours = [instance for instance in instances if instance[1] in CELLS]
    assert len(ours) == 6 and all(instance[2:] == ["1", "VDD", "VSS"] for instance in ours)
    assert all(instance[2:] == ["0", "VDD", "VSS"] for instance in instances if instance[1] not in CELLS)


@pytest.mark.parametrize("netlist, top, expected", [
    (ROOT / "tests" / "cases" / "hold" / "two.v", "two", {"DLYS2_1": 0, "DLYS4_1": 0, "PDLY2_1": 0}),
    (CASES / "hook.v", "shorts", {"DLYS2_1": 1, "DLYS4_1": 0, "PDLY2_1": 0}),
])
def test_block_with_few_or_none_of_our_cells_passes_the_hook(tmp_path, netlist, top, expected):
    require_views()
    tool("openroad")
    config = write_config(tmp_path / "team", ROOT, FRAGMENT)
    lines, counts, instances = hook_lines(make(config, "hook", tmp_path / "flow", HOOK_NETLIST=str(netlist),
                                               HOOK_TOP=top))
    assert counts == expected
    assert sorted(instance[1] for instance in instances if instance[2] == "1") == ["DLYS2_1"] * expected["DLYS2_1"]
    assert all(instance[3:] == ["VDD", "VSS"] for instance in instances)


# FLOW HOME OF make block
@pytest.mark.parametrize("flow_home", ["unset", "empty", "nokit-flow"])
def test_block_without_orfs_stops_before_anything_is_built(tmp_path, flow_home):
    # make -n prints every recipe that make block would run, so an empty stdout means none would
    arguments = []
    if flow_home == "empty":
        arguments = ["FLOW_HOME="]
    elif flow_home == "nokit-flow":
        (tmp_path / flow_home).mkdir()
        arguments = [f"FLOW_HOME={tmp_path / flow_home}"]
    command = [tool("make"), "--no-print-directory", "-n", "block", *arguments]
    without = {name: value for name, value in environment().items() if name != "FLOW_HOME"}
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60, env=without)
    except subprocess.TimeoutExpired:
        pytest.fail("make -n block did not finish within 60 s")
    error = one_error(result)
    assert "FLOW_HOME" in error and "yosys" not in error.lower()
    if flow_home == "nokit-flow":
        assert f"FLOW_HOME {tmp_path / flow_home} has no platforms/ihp-sg13g2" in error
