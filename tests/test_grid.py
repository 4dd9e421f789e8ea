import os
import shutil
import subprocess

import pytest

from strakel import grid, layout, template
from strakel.errors import StrakelError
from conftest import CASES, ROOT, SUMMARY, run_strakel

CELLS = layout.known_cells(ROOT)
TABLES = grid.spacing_tables(template.kit_files(template.KIT)["tech_lef"])


def run_grid(folder, lefs=None, pdn=None):
    """The rail grid over the committed LEF views, with any view named in lefs (cell to path) in its place."""
    views = {name: ROOT / "lef" / f"{name}.lef" for name in ["DoubleSite", *CELLS]}
    views.update(lefs or {})
    return grid.check(CELLS, views, pdn or grid.platform_pdn(), folder)


def small():
    return grid.parse((CASES / "grid_small.txt").read_text())


# the committed views

def test_committed_views_keep_clear_of_the_via_stacks(tmp_path):
    lines, faults, seconds = run_grid(tmp_path)
    SUMMARY.extend(line for line in lines if not line.startswith(("overlap ", "gap ")))
    SUMMARY.append(f"rail grid openroad wall time {seconds:.1f} s")
    assert faults == 0, "\n".join(line for line in lines if line.startswith(("overlap ", "gap ")))


def planted_copy(folder, patches):
    shutil.copytree(ROOT / "strakel", folder / "strakel", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tech", folder / "tech")
    shutil.copytree(ROOT / "cells" / "dor8_k2", folder / "cells" / "dor8_k2")
    for name in patches:
        with open(ROOT / "tests" / "faults" / name) as patch:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=patch, check=True)
    return run_strakel(["build", "dor8_k2"], cwd=folder, env={"PYTHONPATH": str(folder)})


def test_planted_jumper_is_refused_by_the_build(tmp_path):
    result = planted_copy(tmp_path, ["dor8_x_jumper_over_vdd.patch"])
    assert result.returncode != 0
    assert "metal2 shape 3.02 3.05 3.22 4.74 um lies 0.000 um from the VDD rail's centre at 3.78 um" in result.stderr


def test_planted_jumper_is_reported_by_the_grid(tmp_path):
    built = planted_copy(tmp_path / "copy", ["dor8_x_jumper_over_vdd.patch", "rail_band_guard_removed.patch"])
    assert built.returncode == 0, built.stderr
    lines, faults, _ = run_grid(tmp_path / "grid", {"dor8_k2": tmp_path / "copy" / "build" / "lef" / "dor8_k2.lef"})
    SUMMARY.append("rail grid with the planted x jumper: " + lines[-1].removeprefix("rail grid: "))
    assert faults > 0
    overlaps = [line for line in lines if line.startswith("overlap ")]
    assert overlaps and all(" dor8_k2 Metal2 OBS: VDD pad " in line for line in overlaps)


# comparison

def test_overlap_and_gaps_of_the_small_case():
    overlaps, gaps = grid.compare(small(), TABLES)
    assert [item["shape"] for item in overlaps] == [(9500, 3000, 9700, 4500)]
    assert [(item["shape"], item["spacing"]) for item in gaps] == [((10300, 4125, 10500, 5000), 210)]
    assert gaps[0]["distance"] == pytest.approx(200)


def test_small_case_report_counts_every_fault():
    lines, faults = grid.report(small(), TABLES, [])
    assert faults == 2
    assert lines[0].startswith("via stacks from Metal1: 1 (VDD 1, VSS 0)")
    assert lines[1] == "TopMetal1 stripes inside the core: VDD 1, VSS 0"
    assert "Metal2 pad 1.840 x 0.290 um at 1 stacks, inside the 0.440 um rail in y" in lines
    assert lines[-1] == "rail grid: 1 stacks, 0 cell instances, 1 overlaps, 1 gaps under the spacing"


def one_shape(pad, shape):
    text = "\n".join([
        "units 1000", "core 0 0 20000 7560", "rail VDD 0 3560 20000 4000",
        "via VDD 10000 3780 Metal1 Metal2 via1_2",
        "pad VDD 10000 3780 Metal2 " + " ".join(str(value) for value in pad),
        "instance probe_R0 probe R0 0 0 20000 7560",
        "shape probe_R0 Metal2 OBS " + " ".join(str(value) for value in shape),
        "end",
    ])
    overlaps, gaps = grid.compare(grid.parse(text), TABLES)
    return len(overlaps), [item["spacing"] for item in gaps]


@pytest.mark.parametrize("shape, expected", [
    ((9500, 3925, 9700, 4500), (1, [])),
    ((9500, 4134, 9700, 4500), (0, [210])),
    ((9500, 4135, 9700, 4500), (0, [])),
    ((11068, 3000, 11268, 3490), (0, [210])),
    ((11070, 3000, 11270, 3485), (0, [])),
])
def test_gap_just_past_the_spacing(shape, expected):
    assert one_shape((9080, 3635, 10920, 3925), shape) == expected


@pytest.mark.parametrize("pad, shape", [
    ((9080, 3535, 10920, 4025), (9080, 4245, 10920, 4445)),
    ((9080, 3635, 10920, 3925), (9080, 4145, 10920, 4645)),
])
def test_the_wider_shape_of_either_sets_the_spacing(pad, shape):
    assert one_shape(pad, shape) == (0, [240])


@pytest.mark.parametrize("width, length, expected", [
    (390, 1010, 210),
    (391, 1010, 240),
    (400, 1000, 210),
    (400, 1001, 240),
    (10000, 10001, 240),
    (10001, 10001, 600),
    (10001, 10000, 240),
    (100, -50, 210),
])
def test_spacing_table_just_past_each_limit(width, length, expected):
    assert grid.required_spacing(TABLES["Metal2"], width, length, 1000) == expected


def test_pad_past_the_rail_is_reported():
    text = (CASES / "grid_small.txt").read_text().replace("9080 3635 10920 3925", "9080 3530 10920 4030")
    lines, faults = grid.report(grid.parse(text), TABLES, [])
    assert "Metal2 pad 1.840 x 0.500 um at 1 stacks, reaching 0.030 um past the 0.440 um rail in y" in lines


# coverage of every cell by the stacks

def coverage_text(extents, orients=grid.ORIENTS):
    lines = ["units 1000", "core 0 0 40000 40000"]
    for row, orient in enumerate(orients):
        y = row * 10000
        lines.append(f"instance probe_{orient} probe {orient} 10000 {y} 14000 {y + 7560}")
        left, right = extents.get(orient, extents["R0"])
        if orient in ("MY", "R180"):
            left, right = 14000 - right, 14000 - left
        else:
            left, right = 10000 + left, 10000 + right
        for rail, net in ((y, "VSS"), (y + 3780, "VDD"), (y + 7560, "VSS")):
            lines.append(f"via {net} 12000 {rail} Metal1 Metal2 via1_2")
            lines.append(f"pad {net} 12000 {rail} Metal2 {left} {rail - 145} {right} {rail + 145}")
            lines.append(f"pad {net} 12000 {rail} Metal3 {left} {rail - 100} {right} {rail + 100}")
    lines.append("end")
    return "\n".join(lines)


def test_cell_swept_end_to_end_is_covered():
    assert grid.coverage(grid.parse(coverage_text({"R0": (-500, 4500)})), ["probe"]) == []


@pytest.mark.parametrize("extents, message", [
    ({"R0": (-500, 3000)}, "probe R0: Metal2 pads leave the bottom rail from x = 3.000 um uncovered"),
    ({"R0": (-500, 4500), "MY": (-500, 3000)}, "probe MY: Metal2 pads leave the bottom rail from x = 3.000 um"),
    ({"R0": (-500, 4500), "R180": (1000, 4500)}, "probe R180: Metal3 pads leave the middle rail from x = 0.000 um"),
])
def test_uncovered_stretch_is_found(extents, message):
    problems = grid.coverage(grid.parse(coverage_text(extents)), ["probe"])
    assert any(problem.startswith(message) for problem in problems), problems


def test_mirrored_cell_is_covered_in_its_own_coordinates():
    problems = grid.coverage(grid.parse(coverage_text({"R0": (-500, 4500), "MX": (-500, 3000)})), ["probe"])
    assert problems and all(problem.startswith("probe MX:") for problem in problems)
    assert "probe MX: Metal2 pads leave the top rail from x = 3.000 um uncovered" in problems


def test_cell_under_no_stripe_fails():
    text = coverage_text({"R0": (-500, 4500)})
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("pad", "via")))
    assert grid.coverage(grid.parse(text), ["probe"]) == ["no instance of probe under a stripe"]


def test_missing_orientation_fails():
    problems = grid.coverage(grid.parse(coverage_text({"R0": (-500, 4500)}, ("R0", "MY", "MX"))), ["probe"])
    assert problems == ["no instance of probe in R180 under a stripe"]


def test_report_refuses_a_partly_covered_cell():
    text = coverage_text({"R0": (-500, 3000)})
    with pytest.raises(StrakelError, match="probe R0: Metal2 pads leave the bottom rail"):
        grid.report(grid.parse(text), TABLES, ["probe"])


def test_report_refuses_a_grid_without_stacks():
    text = "\n".join(line for line in (CASES / "grid_small.txt").read_text().splitlines()
                     if not line.startswith(("via", "pad")))
    with pytest.raises(StrakelError, match="no via stack from Metal1"):
        grid.report(grid.parse(text), TABLES, [])


# garbled results

def test_garbled_line_fails():
    with pytest.raises(StrakelError, match=r"line 16 unparsed: 'shape probe_R0 Metal2 OBS 10300 4125 10500'"):
        grid.parse((CASES / "grid_garbled.txt").read_text())


@pytest.mark.parametrize("old, new, message", [
    ("end\n", "", "ends before its end line"),
    ("end\n", "end\nend\n", "line 21 unparsed"),
    ("shape probe_R0 Metal3 A", "shape probe_R0 Metal4 A", "line 18 unparsed"),
    ("instance probe_R0 probe R0", "instance probe_R0 probe R90", "line 14 unparsed"),
    ("10600 2500 10800 3415", "10800 2500 10600 3415", "line 17 unparsed"),
    ("10600 2500 10800 3415", "10600 2500 10800 3.415", "line 17 unparsed"),
    ("shape probe_R0 Metal3", "shape probe_R1 Metal3", "shape of unlisted instance probe_R1"),
    ("units 1000\n", "", "line 1 unparsed"),
    ("rail VDD", "rail VCC", "line 4 unparsed"),
    ("\nstripe", "\n[WARNING PDN-0200] Removing floating shape\nstripe", "line 6 unparsed"),
])
def test_garbled_output_fails(old, new, message):
    text = (CASES / "grid_small.txt").read_text()
    assert old in text
    with pytest.raises(StrakelError, match=message):
        grid.parse(text.replace(old, new, 1))


def test_pad_without_a_via_below_fails():
    text = (CASES / "grid_small.txt").read_text().replace("via VDD 10000 3780 Metal1 Metal2", "via VDD 10000 3780 Metal4 Metal5")
    with pytest.raises(StrakelError, match="has no via from Metal1 below it"):
        grid.stacks(grid.parse(text))


@pytest.mark.parametrize("case, message", [
    ("tech_without_spacing_table.lef", "no SPACINGTABLE PARALLELRUNLENGTH"),
    ("tech_garbled_spacing_table.lef", "SPACINGTABLE that cannot be read"),
    ("no_such_tech.lef", "cannot read"),
])
def test_garbled_spacing_table_fails(case, message):
    with pytest.raises(StrakelError, match=message):
        grid.spacing_tables(CASES / case, ("Metal2",))


def test_kit_layer_missing_fails():
    with pytest.raises(StrakelError, match="no LAYER Metal3"):
        grid.spacing_tables(CASES / "tech_without_spacing_table.lef", ("Metal3",))


# the command's refusals

def refusal(arguments, env=None):
    result = run_strakel(["grid", *arguments], ROOT, env)
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    return lines[0]


def test_missing_lef_fails():
    assert refusal(["--lef", "dor8_k2=tests/cases/no_such.lef"]).endswith("no_such.lef does not exist")


def test_missing_lef_folder_fails(tmp_path):
    assert "does not exist" in refusal(["--folder", str(tmp_path)])


def test_lef_option_without_a_cell_fails():
    assert "is not CELL=PATH" in refusal(["--lef", "nocell=lef/dor8_k2.lef"])


def test_openroad_off_the_path_fails(tmp_path):
    assert refusal([], {"PATH": str(tmp_path)}) == "strakel: openroad is not on PATH"


def test_failing_pdngen_fails():
    assert "PDN-0185" in refusal(["--pdn", "tests/cases/pdn_offset_past_core.tcl"])


def test_grid_without_stacks_fails():
    assert refusal(["--pdn", "tests/cases/pdn_without_stacks.tcl"]) == "strakel: the power grid has no via stack from Metal1"


def test_missing_pdn_script_fails():
    assert refusal(["--pdn", "tests/cases/no_such_pdn.tcl"]).endswith("no_such_pdn.tcl does not exist")


def test_missing_flow_fails(tmp_path):
    message = refusal([], {"FLOW_HOME": str(tmp_path / "noflow")})
    assert "noflow" in message and message.endswith("does not exist")
