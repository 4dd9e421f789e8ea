import shutil
import tempfile
from pathlib import Path

import pytest

from conftest import CASES, ROOT, run_strakel


def case_cell(project, case, name):
    folder = project / "cells" / name
    folder.mkdir()
    shutil.copyfile(CASES / case, folder / f"{name}.tcl.j2")
    return folder


def test_unknown_cell_stops(project_copy):
    shutil.copytree(ROOT / "cells" / "lbbit_1", project_copy / "cells" / "lbbit_1")
    result = run_strakel(["build", "lbbit_1", "nosuchcell"], cwd=project_copy)
    assert result.returncode != 0
    assert result.stderr.strip().count("\n") == 0
    assert "unknown cell nosuchcell" in result.stderr
    assert not (project_copy / "build").exists()
    assert not (project_copy / "lef").exists()


def test_wrong_kit_build_stops(project_copy):
    shutil.copytree(ROOT / "cells" / "lbbit_1", project_copy / "cells" / "lbbit_1")
    result = run_strakel(["build", "lbbit_1", "--kit", "nokit"], cwd=project_copy)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (project_copy / "build").exists()


def test_magic_failure_leaves_no_gds(project_copy):
    case_cell(project_copy, "unknown_magic_command.tcl.j2", "broken")
    result = run_strakel(["build", "broken"], cwd=project_copy)
    assert result.returncode != 0
    assert "magic failed" in result.stderr
    assert "paint_nothing_here" in result.stderr
    assert not (project_copy / "build" / "gds" / "broken.gds").exists()
    assert not (project_copy / "build" / "lef" / "broken.lef").exists()


def test_missing_schematic_fails(project_copy):
    folder = project_copy / "cells" / "lbbit_1"
    shutil.copytree(ROOT / "cells" / "lbbit_1", folder)
    (folder / "lbbit_1.sch").unlink()
    result = run_strakel(["build", "lbbit_1"], cwd=project_copy)
    assert result.returncode != 0
    assert "lbbit_1.sch does not exist" in result.stderr
    assert not (project_copy / "build" / "schematic" / "lbbit_1.spice").exists()


def test_missing_template_file_stops(project_copy):
    shutil.copytree(ROOT / "cells" / "lbbit_1", project_copy / "cells" / "lbbit_1")
    (project_copy / "tech" / "template.toml").unlink()
    result = run_strakel(["build", "lbbit_1"], cwd=project_copy)
    assert result.returncode != 0
    assert "run strakel template" in result.stderr


def test_missing_symbol_fails(project_copy):
    from strakel import schematic
    from strakel.errors import StrakelError
    import pytest

    folder = project_copy / "cells" / "missing_symbol"
    folder.mkdir()
    shutil.copyfile(CASES / "missing_symbol.sch", folder / "missing_symbol.sch")
    with pytest.raises(StrakelError, match="sg13_lv_nosuchdevice of M2 is missing"):
        schematic.netlist("missing_symbol", project_copy)
    assert not (project_copy / "build" / "schematic" / "missing_symbol.spice").exists()


def ntap_contacts(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(6, 0)))
    return sorted(round(box.center().x * layout.dbu, 3) for box in (polygon.bbox() for polygon in region.each())
                  if abs(box.center().y * layout.dbu - 3.78) < 0.01)


@pytest.mark.parametrize("case, kept", [
    ("ntap_gap_one_contact.tcl.j2", [0.24, 1.2]),
    ("ntap_gap_two_lines.tcl.j2", [0.24, 1.68]),
    ("ntap_gap_two_lines_apart.tcl.j2", [0.24, 1.2]),
])
def test_ntap_gap_drops_one_contact_a_line(project_copy, case, kept):
    case_cell(project_copy, case, "gap_case")
    from strakel import layout

    result = layout.build("gap_case", project_copy)
    assert ntap_contacts(result["gds"]) == kept


@pytest.mark.parametrize("case, message", [
    ("ntap_gap_two_contacts.tcl.j2", "drops 2 contacts, not exactly one"),
    ("ntap_gap_two_lines_three_contacts.tcl.j2", "drops 3 contacts, not one for each of its 2 lines"),
])
def test_ntap_gap_dropping_too_many_contacts_stops(project_copy, case, message):
    case_cell(project_copy, case, "gap_case")
    result = run_strakel(["build", "gap_case"], cwd=project_copy)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (project_copy / "build" / "gds" / "gap_case.gds").exists()


@pytest.mark.parametrize("case, layer, box", [
    ("rail_band_vdd_above_044.tcl.j2", (10, 0), (0.62, 4.22, 0.82, 4.52)),
    ("rail_band_vdd_below_044.tcl.j2", (10, 0), (0.62, 3.14, 0.82, 3.34)),
    ("rail_band_vss_bottom_044.tcl.j2", (10, 0), (0.62, 0.44, 0.82, 0.74)),
    ("rail_band_vss_top_044.tcl.j2", (30, 0), (0.62, 6.82, 0.82, 7.12)),
])
def test_shape_just_outside_a_rail_band_is_built(project_copy, case, layer, box):
    case_cell(project_copy, case, "band_case")
    from strakel import layout

    result = layout.build("band_case", project_copy)
    assert layer_boxes(result["gds"], layer) == [box]


@pytest.mark.parametrize("case, message", [
    ("rail_band_vdd_above_042.tcl.j2", "metal2 shape 0.62 4.2 0.82 4.5 um lies 0.420 um from the VDD rail's centre at 3.78 um"),
    ("rail_band_vdd_below_042.tcl.j2", "via1 shape 0.62 3.16 0.82 3.36 um lies 0.420 um from the VDD rail's centre at 3.78 um"),
    ("rail_band_vss_bottom_042.tcl.j2", "metal2 shape 0.62 0.42 0.82 0.72 um lies 0.420 um from the VSS rail's centre at 0 um"),
    ("rail_band_vss_top_042.tcl.j2", "metal3 shape 0.62 6.84 0.82 7.14 um lies 0.420 um from the VSS rail's centre at 7.56 um"),
    ("rail_band_painted_directly.tcl.j2", "metal2 within 0.43 um of the VDD rail's centre at 3.78 um, in 0.62 4.2 0.82 4.21 um"),
])
def test_shape_in_a_rail_band_stops(project_copy, case, message):
    case_cell(project_copy, case, "band_case")
    result = run_strakel(["build", "band_case"], cwd=project_copy)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (project_copy / "build" / "gds" / "band_case.gds").exists()


@pytest.mark.parametrize("case", ["lef_pin_with_jumper.lef", "lef_pin_with_jumper_no_obs.lef"])
def test_pin_metal2_moves_to_obstructions(case):
    from strakel import layout, pins

    moved = layout.pins_to_obstructions((CASES / case).read_text(), "jumper_case")
    cell = pins.read_macro(CASES / case)
    assert cell["pins"]["PCK"]["layers"]["Metal2"] == [(0.71, 2.99, 0.91, 4.57)]
    with tempfile.TemporaryDirectory() as folder:
        written = Path(folder) / "moved.lef"
        written.write_text(moved)
        cell = pins.read_macro(written)
    assert sorted(cell["pins"]["PCK"]["layers"]) == ["Metal1"]
    assert cell["obstructions"]["Metal2"] == [(0.71, 2.99, 0.91, 4.57)]


def test_lef_without_upper_pin_shapes_is_unchanged():
    from strakel import layout

    text = (ROOT / "lef" / "dlatn_1.lef").read_text()
    assert layout.pins_to_obstructions(text, "dlatn_1") == text


def test_pin_polygon_on_metal2_stops():
    from strakel import layout
    from strakel.errors import StrakelError

    with pytest.raises(StrakelError, match="not a RECT"):
        layout.pins_to_obstructions((CASES / "lef_pin_polygon_on_metal2.lef").read_text(), "jumper_case")


def layer_boxes(gds, layer):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*layer))).merged()
    unit = layout.dbu
    return sorted(tuple(round(value * unit, 3) for value in (box.left, box.bottom, box.right, box.top))
                  for box in (polygon.bbox() for polygon in region.each()))


def test_raised_well_keeps_edge_strips(project_copy):
    case_cell(project_copy, "raised_well.tcl.j2", "raised")
    from strakel import layout

    result = layout.build("raised", project_copy)
    import klayout.db as db

    gds = db.Layout()
    gds.read(str(result["gds"]))
    well = db.Region(gds.top_cell().begin_shapes_rec(gds.find_layer(31, 0))).merged()
    unit = gds.dbu

    def inside(x, y):
        return well.interacting(db.Region(db.Box(round(x / unit), round(y / unit), round(x / unit) + 1, round(y / unit) + 1))).count() > 0

    # strips 0.62 um wide keep the kit's edge at 1.75 um; between them the edge is at 3.39 um
    assert inside(0.37, 1.76) and inside(1.44 - 0.38 + 0.001, 1.76)
    assert not inside(0.39, 1.76) and not inside(0.72, 3.38)
    assert inside(0.72, 3.40)
    # the lower pMOS pSD band is left out, the upper one is drawn
    psd = layer_boxes(result["gds"], (14, 0))
    assert not any(box[1] <= 2.0 <= box[3] for box in psd)
    assert any(box[1] <= 4.5 <= box[3] for box in psd)


@pytest.mark.parametrize("case, message", [
    ("raised_well_too_high.tcl.j2", "raised nwell edge 3.395 um is outside 1.75 to 3.39 um"),
    ("raised_well_narrow_notch.tcl.j2", "nwell notch of 0.615 um is narrower than NW.b"),
    ("psd_band_unknown.tcl.j2", "unknown pSD band pmos_middle"),
])
def test_raised_well_limits_stop(project_copy, case, message):
    case_cell(project_copy, case, "limit")
    result = run_strakel(["build", "limit"], cwd=project_copy)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (project_copy / "build" / "gds" / "limit.gds").exists()


def test_picture_of_built_cell(project_copy):
    from strakel import layout, picture

    case_cell(project_copy, "raised_well.tcl.j2", "raised")
    result = layout.build("raised", project_copy)
    output = picture.render(result["gds"], "raised", project_copy / "doc" / "raised.png")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_of_missing_gds_stops(project_copy):
    from strakel import picture
    from strakel.errors import StrakelError

    with pytest.raises(StrakelError, match="run strakel build nocell"):
        picture.render(project_copy / "build" / "gds" / "nocell.gds", "nocell", project_copy / "nocell.png")
    assert not (project_copy / "nocell.png").exists()


def test_picture_of_wrong_cell_stops(project_copy):
    from strakel import layout, picture
    from strakel.errors import StrakelError

    case_cell(project_copy, "raised_well.tcl.j2", "raised")
    result = layout.build("raised", project_copy)
    with pytest.raises(StrakelError, match="has no cell other"):
        picture.render(result["gds"], "other", project_copy / "other.png")
    assert not (project_copy / "other.png").exists()
