import os
import shutil
import subprocess
from pathlib import Path

import jinja2

from strakel import template
from strakel.pins import UPPER_LAYERS
from strakel.errors import StrakelError

PACKAGE = Path(__file__).resolve().parent
MAGIC_TIMEOUT = 600
GRID = 0.005
PSD_BANDS = ("ptap_bottom", "ptap_top", "pmos_bottom", "pmos_top")


def micron(value):
    snapped = round(round(float(value) / GRID) * GRID, 4)
    text = f"{snapped:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def known_cells(root):
    cells = Path(root) / "cells"
    return sorted(path.parent.name for path in cells.glob("*/*.tcl.j2") if path.name == path.parent.name + ".tcl.j2")


def render(cell, root, data):
    source = Path(root) / "cells" / cell / f"{cell}.tcl.j2"
    if not source.is_file():
        raise StrakelError(f"unknown cell {cell}: {source} does not exist")
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader([str(source.parent), str(PACKAGE / "templates")]),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    environment.filters["um"] = micron
    try:
        module = environment.get_template(source.name).make_module({"t": data, "cell": cell})
    except jinja2.TemplateError as error:
        raise StrakelError(f"{source}: {error}") from None
    text = str(module)
    bands = getattr(module, "psd_bands", PSD_BANDS)
    unknown = [band for band in bands if band not in PSD_BANDS]
    if unknown:
        raise StrakelError(f"{source}: unknown pSD band {', '.join(unknown)}")
    body = "\n".join("    " + line if line else line for line in text.splitlines())
    script = (
        "if {[catch {\n"
        + body
        + "\n} message]} {\n    puts stderr \"strakel: magic failed: $message\"\n    exit 3\n}\nquit -noprompt\n"
    )
    return script, tuple(bands)


def magicrc(kit):
    path = template.kit_root(kit) / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise StrakelError(f"{path} does not exist")
    return path


def run_magic(script, folder, kit):
    if shutil.which("magic") is None:
        raise StrakelError("magic is not on PATH")
    log = folder / "magic.log"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(kit)), script.name]
    try:
        result = subprocess.run(
            command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=MAGIC_TIMEOUT
        )
    except subprocess.TimeoutExpired:
        raise StrakelError(f"magic did not finish {script.name} within {MAGIC_TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        reason = [line for line in result.stderr.splitlines() if line.startswith("strakel:")]
        detail = reason[-1] if reason else f"exit {result.returncode}"
        raise StrakelError(f"magic failed on {script.name}: {detail} (see {log})")


def add_implants(gds, cell, width, data, bands=PSD_BANDS):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise StrakelError(f"{gds} has no cell {cell}")
    top = layout.cell(cell)
    if top.bbox().empty():
        raise StrakelError(f"{gds}: cell {cell} is empty")
    unit = layout.dbu
    index = layout.layer(*template.PSD)
    extension = data["psd"]["side_extension"]
    for band in bands:
        edges = data["psd"][band]
        box = db.DBox(-extension, edges["bottom"], width + extension, edges["top"])
        top.shapes(index).insert(box.to_itype(unit))
    region = db.Region(top.shapes(index)).merged()
    top.shapes(index).clear()
    top.shapes(index).insert(region)
    layout.write(str(gds))


def pins_to_obstructions(text, cell):
    """Move every pin shape on Via1 and above into OBS, so each pin is its net's Metal1 and below."""
    lines = text.splitlines()
    kept, moved = [], {}
    section, layer = None, None
    for line in lines:
        words = line.split()
        if words[:1] == ["PIN"] and section is None:
            section = "pin"
        elif words[:1] == ["OBS"] and section is None:
            section = "obs"
        elif words[:1] == ["END"] and section in ("pin", "obs") and (len(words) == 2 or section == "obs") \
                and line.startswith("  END"):
            section, layer = None, None
        elif words[:1] == ["LAYER"] and section == "pin":
            layer = words[1]
            if layer in UPPER_LAYERS:
                continue
        elif words[:1] in (["RECT"], ["POLYGON"]) and section == "pin" and layer in UPPER_LAYERS:
            if words[0] != "RECT":
                raise StrakelError(f"{cell}: LEF pin shape on {layer} is not a RECT")
            moved.setdefault(layer, []).append(line.strip())
            continue
        elif words[:1] == ["END"] and section == "pin" and len(words) == 1:
            layer = None
        kept.append(line)
    if not moved:
        return text
    block = []
    for name in UPPER_LAYERS:
        if name in moved:
            block.append(f"      LAYER {name} ;")
            block += [f"        {rect}" for rect in moved[name]]
    if "  OBS" in kept:
        index = kept.index("  OBS") + 1
        kept[index:index] = block
    else:
        index = kept.index(f"END {cell}")
        kept[index:index] = ["  OBS"] + block + ["  END"]
    return "\n".join(kept) + "\n"


def cell_width(lef, cell):
    import re

    text = lef.read_text()
    match = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text)
    if not match:
        raise StrakelError(f"{lef}: no SIZE for {cell}")
    return float(match.group(1)), float(match.group(2))


def build(cell, root, kit=template.KIT):
    root = Path(root)
    data = template.load(root / "tech" / "template.toml")
    if data["kit"]["name"] != kit:
        raise StrakelError(f"tech/template.toml is for kit {data['kit']['name']}, not {kit}")
    script_text, bands = render(cell, root, data)

    folder = root / "build" / "run" / cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    script = folder / f"{cell}.tcl"
    script.write_text(script_text)
    run_magic(script, folder, kit)

    gds = folder / f"{cell}.gds"
    lef = folder / f"{cell}.lef"
    for output in (gds, lef):
        if not output.is_file() or output.stat().st_size == 0:
            raise StrakelError(f"magic wrote no {output.name} for {cell} (see {folder / 'magic.log'})")
    width, height = cell_width(lef, cell)
    site = data["site"]
    if abs(height - site["height"]) > 1e-6:
        raise StrakelError(f"{cell} is {height} um high, the site is {site['height']} um")
    sites = width / site["width"]
    if abs(sites - round(sites)) > 1e-6:
        raise StrakelError(f"{cell} is {width} um wide, not a multiple of {site['width']} um")
    add_implants(gds, cell, width, data, bands)
    lef.write_text(
        f"# generated by strakel build with Magic's lef write from cells/{cell}/{cell}.tcl.j2"
        " (pin shapes on Via1 and above moved to OBS); do not edit\n"
        + pins_to_obstructions(lef.read_text(), cell)
    )

    for kind, output in (("gds", gds), ("lef", lef)):
        target = root / "build" / kind / output.name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(output, target.with_suffix(target.suffix + ".partial"))
        os.replace(target.with_suffix(target.suffix + ".partial"), target)
    return {"gds": root / "build" / "gds" / gds.name, "lef": root / "build" / "lef" / lef.name, "width": width}
