import os
import re
import shutil
from pathlib import Path

import pytest

from strakel import pins, template
from strakel.errors import StrakelError
from conftest import CASES, ROOT, SUMMARY, run_strakel

DATA = template.load(ROOT / "tech" / "template.toml")
KIT_LEF = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
SITE_LEF = ROOT / "lef" / "DoubleSite.lef"


def output(cell, counts):
    lines = ["[INFO DRT-0166] Complete pin access."]
    for index, (orient, offset) in enumerate(pins.PLACEMENTS):
        for pin, values in counts.items():
            lines.append(f"access {cell} {offset} {orient} {pin} {values[index]}")
            lines += [f"point {cell} {offset} {orient} {pin} {7000 + 210 * n} 10560 Metal1" for n in range(values[index])]
    return "\n".join(lines) + "\n"


def placed(*changes, base=3):
    values = [base] * len(pins.PLACEMENTS)
    for orient, offset, count in changes:
        values[pins.PLACEMENTS.index((orient, offset))] = count
    return values


def describe(cell, result):
    return f"{cell}: " + ", ".join(
        f"{name} {worst['points']} ({worst['offset']} {worst['orient']})" for name, worst in result.items())


# parsing and the least count

def test_placements_are_seven_offsets_in_both_flips():
    assert pins.PLACEMENTS[:7] == [("R0", offset) for offset in range(7)]
    assert pins.PLACEMENTS[7:] == [("MY", offset) for offset in range(7)]


def test_parse_reads_every_placement():
    counts = {"A": placed(("MY", 4, 5)), "Y": placed(("R0", 2, 0))}
    parsed = pins.parse(output("case", counts), "case")
    assert list(parsed) == ["A", "Y"]
    assert parsed["A"][("MY", 4)] == 5
    assert parsed["Y"][("R0", 2)] == 0
    assert sum(parsed["A"].values()) == 3 * 13 + 5


@pytest.mark.parametrize("changes, expected", [
    ([("R0", 3, 2), ("MY", 5, 1)], (1, "MY", 5)),
    ([("R0", 3, 1), ("MY", 5, 2)], (1, "R0", 3)),
    ([("R0", 1, 4), ("R0", 6, 2)], (2, "R0", 6)),
    ([("R0", 1, 2), ("R0", 6, 4)], (2, "R0", 1)),
])
def test_least_is_the_fewest_points(changes, expected):
    worst = pins.least({"A": dict(zip(pins.PLACEMENTS, placed(*changes)))})["A"]
    assert (worst["points"], worst["orient"], worst["offset"]) == expected
    assert worst["placements"] == 1


@pytest.mark.parametrize("changes, expected", [
    ([("MY", 1, 2), ("R0", 6, 2)], ("R0", 6)),
    ([("R0", 5, 2), ("R0", 2, 2)], ("R0", 2)),
    ([("MY", 3, 2), ("MY", 0, 2)], ("MY", 0)),
])
def test_a_tied_least_is_given_at_its_first_placement(changes, expected):
    worst = pins.least({"A": dict(zip(pins.PLACEMENTS, placed(*changes)))})["A"]
    assert (worst["orient"], worst["offset"]) == expected
    assert worst["placements"] == 2


def test_every_placement_tied():
    worst = pins.least({"A": dict(zip(pins.PLACEMENTS, placed()))})["A"]
    assert (worst["points"], worst["orient"], worst["offset"], worst["placements"]) == (3, "R0", 0, 14)


@pytest.mark.parametrize("points, fails", [(2, False), (1, True), (0, True)])
def test_a_pin_needs_two_access_points(points, fails):
    result = pins.least(pins.parse(output("case", {"A": placed(("MY", 6, points)), "B": placed()}), "case"))
    assert ("A" in pins.failing(result)) == fails
    assert "B" not in pins.failing(result)


def test_unparsed_line_in_case_output_fails():
    with pytest.raises(StrakelError, match=r"line 8: unparsed line 'access access_case 1 R0 A three'"):
        pins.parse((CASES / "pin_access_unparsed.txt").read_text(), "access_case")


@pytest.mark.parametrize("line", [
    "access case 7 R0 A 3",
    "access case 0 R90 A 3",
    "access case 0 R0 A",
    "access other 0 R0 A 3",
    "point case 0 R0 A 7000.5 10560 Metal1",
    "point case 0 R0 A 7000 10560",
])
def test_garbled_script_line_fails(line):
    text = output("case", {"A": placed()}) + line + "\n"
    with pytest.raises(StrakelError, match="unparsed line"):
        pins.parse(text, "case")


@pytest.mark.parametrize("text, message", [
    ("", "no access line for case"),
    ("[INFO DRT-0166] Complete pin access.\n", "no access line for case"),
    ("\n".join(output("case", {"A": placed()}).splitlines()[:-4]), "no access line for A at 6 MY"),
    (output("case", {"A": placed()}) + "access case 3 MY A 3\n", "second access line for A at 3 MY"),
    (output("case", {"A": placed()}) + "point case 3 MY A 7000 10560 Metal1\n", "4 point lines against"),
    (output("case", {"A": placed()}).replace("access case 2 R0 A 3", "access case 2 R0 A 4"), "3 point lines against"),
])
def test_incomplete_output_fails(text, message):
    with pytest.raises(StrakelError, match=message):
        pins.parse(text, "case")


# OpenROAD runs

@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor4_1"])
def test_kit_cells_pass(cell, tmp_path):
    result = pins.measure(cell, KIT_LEF, SITE_LEF, tmp_path / cell)
    SUMMARY.append("access points, least per pin, " + describe(cell, result))
    assert result
    assert not pins.failing(result)


def test_metal2_over_a_pin_leaves_it_without_access(tmp_path):
    result = pins.measure("lbbit_1", CASES / "pin_access_metal2_over_a.lef", SITE_LEF, tmp_path / "case")
    SUMMARY.append("access points, least per pin, case pin_access_metal2_over_a " + describe("lbbit_1", result))
    assert sorted(pins.failing(result)) == ["A", "B"]
    assert result["A"]["points"] == 0


def test_case_cell_with_a_one_landing_pin_fails(tmp_path):
    result = pins.measure("lbbit_1", CASES / "pin_access_eqo_one_landing.lef", SITE_LEF, tmp_path / "case")
    listed = "plan:test:pins_one_landing" in pending_keys()
    SUMMARY.append("access points, least per pin, case pin_access_eqo_one_landing " + describe("lbbit_1", result)
                   + (" (listed miss in signoff/pending)" if listed else ""))
    # the search finds several points on the one landing, a few nm apart, so the count cannot fail it
    if listed:
        assert "EQO" not in pins.failing(result), \
            "plan:test:pins_one_landing is listed in signoff/pending but the one-landing EQO now fails"
    else:
        assert sorted(pins.failing(result)) == ["EQO"]


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


CELLS = sorted(path.stem for path in (ROOT / "lef").glob("*.lef") if path.stem != "DoubleSite")


@pytest.mark.parametrize("cell", CELLS)
def test_committed_pins_meet_the_rule_or_are_listed(cell, tmp_path):
    result = pins.measure(cell, ROOT / "lef" / f"{cell}.lef", SITE_LEF, tmp_path / cell)
    short = pins.failing(result)
    listed = f"plan:{cell}:pin_access" in pending_keys()
    SUMMARY.append("access points, least per pin, " + describe(cell, result)
                   + (" (listed miss in signoff/pending)" if listed else ""))
    if listed:
        assert short, f"plan:{cell}:pin_access is listed in signoff/pending but every pin meets the rule"
    else:
        assert not short, f"{cell} pins with fewer than {pins.LEAST_POINTS} access points: {short}"


# one-line errors of the command

@pytest.fixture
def project(project_copy):
    (project_copy / "lef").mkdir()
    shutil.copyfile(SITE_LEF, project_copy / "lef" / "DoubleSite.lef")
    return project_copy


def fake_openroad(tmp_path, **settings):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copyfile(CASES / "fake_openroad.sh", folder / "openroad")
    (folder / "openroad").chmod(0o755)
    environment = {f"FAKE_{key.upper()}": str(value) for key, value in settings.items()}
    environment["PATH"] = f"{folder}{os.pathsep}{os.environ['PATH']}"
    return environment


def one_line_failure(result, message):
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("strakel: ")
    assert re.search(message, lines[0]), lines[0]


def test_kit_cell_by_command(project):
    result = run_strakel(["pins", "--lef", str(KIT_LEF), "sg13g2_inv_1"], cwd=project)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^A +3 +0  R0 +14$", result.stdout, re.M)
    assert result.stdout.splitlines()[-1] == "0 of 2 pins with fewer than 2 access points"
    assert (project / "build" / "pins" / "sg13g2_inv_1" / "openroad.log").is_file()


def test_missing_lef_fails(project):
    one_line_failure(run_strakel(["pins", "--lef", str(CASES / "no_such_file.lef"), "access_case"], cwd=project),
                     "cannot read .*no_such_file.lef: no such file")


def test_missing_default_lef_fails(project):
    (project / "cells" / "access_case").mkdir()
    (project / "cells" / "access_case" / "access_case.tcl.j2").write_text("")
    one_line_failure(run_strakel(["pins", "access_case"], cwd=project), r"cannot read .*lef/access_case.lef")


def test_path_as_cell_name_fails(project):
    one_line_failure(run_strakel(["pins", "--lef", str(KIT_LEF), "../sg13g2_inv_1"], cwd=project),
                     "'../sg13g2_inv_1' is not a cell name")


def test_lef_without_the_macro_fails(project):
    one_line_failure(run_strakel(["pins", "--lef", str(CASES / "metal2_near_side.lef"), "no_such_cell"], cwd=project),
                     "openroad exited with 1: Error: pin_access.tcl, [0-9]+ no MACRO no_such_cell in")


def test_garbled_lef_fails(project):
    one_line_failure(run_strakel(["pins", "--lef", str(CASES / "pin_garbled_rect.lef"), "access_case"], cwd=project),
                     r"openroad exited with 1: ERROR \(LEFPARS-1\): Lef parser has encountered an error")


def test_missing_openroad_fails(project, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    one_line_failure(run_strakel(["pins", "--lef", str(KIT_LEF), "sg13g2_inv_1"], cwd=project, env={"PATH": str(empty)}),
                     "^strakel: openroad is not on PATH$")


def test_unparsed_output_line_fails(project, tmp_path):
    environment = fake_openroad(tmp_path, output=CASES / "pin_access_unparsed.txt")
    one_line_failure(run_strakel(["pins", "--lef", str(CASES / "metal2_near_side.lef"), "access_case"], cwd=project,
                                 env=environment), "line 8: unparsed line 'access access_case 1 R0 A three'")


def test_openroad_exiting_non_zero_fails(project, tmp_path):
    environment = fake_openroad(tmp_path, error="Error: pin_access.tcl, 12 stopped", exit=3)
    one_line_failure(run_strakel(["pins", "--lef", str(CASES / "metal2_near_side.lef"), "access_case"], cwd=project,
                                 env=environment), "openroad exited with 3: Error: pin_access.tcl, 12 stopped")


def test_openroad_timing_out_fails(project, tmp_path):
    environment = fake_openroad(tmp_path, sleep=30)
    one_line_failure(run_strakel(["pins", "--timeout", "1", "--lef", str(CASES / "metal2_near_side.lef"),
                                  "access_case"], cwd=project, env=environment),
                     "access_case: openroad timed out after 1 s")


def test_empty_openroad_output_fails(project, tmp_path):
    one_line_failure(run_strakel(["pins", "--lef", str(CASES / "metal2_near_side.lef"), "access_case"], cwd=project,
                                 env=fake_openroad(tmp_path)), "no access line for access_case")


# the LEF reader and the side edges

def test_kit_macros_are_read():
    names = re.findall(r"^MACRO\s+(\S+)", KIT_LEF.read_text(), re.M)
    assert len(names) > 80
    for name in names:
        assert pins.read_macro(KIT_LEF, name)["name"] == name


def test_macro_property_is_read():
    cell = pins.read_macro(CASES / "pin_bar_with_property.lef")
    assert cell["pins"]["A"]["layers"]["Metal1"] == [(0.42, 3.0, 1.2, 3.29)]


@pytest.mark.parametrize("case, message", [
    ("pin_garbled_rect.lef", "unparsed line"),
    ("pin_polygon.lef", "unparsed line 'POLYGON"),
    ("macro_without_size.lef", "no SIZE"),
    ("pin_not_closed.lef", "unparsed line 'PIN VSS'"),
    ("site_without_size.lef", "no MACRO"),
    ("no_such_file.lef", "cannot read"),
])
def test_garbled_lef_fails_the_reader(case, message):
    with pytest.raises(StrakelError, match=message):
        pins.read_macro(CASES / case)


@pytest.mark.parametrize("case, near", [("metal2_near_side.lef", 1), ("metal2_apart_from_side.lef", 0)])
def test_metal2_near_a_side_edge(case, near):
    assert len(pins.side_clearance(pins.read_macro(CASES / case), DATA)) == near


@pytest.mark.parametrize("cell", CELLS)
def test_committed_metal2_keeps_off_the_side_edges(cell):
    assert pins.side_clearance(pins.read_macro(ROOT / "lef" / f"{cell}.lef"), DATA) == []
