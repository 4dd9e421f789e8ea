import os
import re
from pathlib import Path

from strakel.errors import StrakelError

KIT = "ihp-sg13g2"
REFERENCE_CELL = "sg13g2_inv_1"
NWELL = (31, 0)
PSD = (14, 0)
ACTIV = (1, 0)
CONT = (6, 0)


def kit_root(kit):
    if kit != KIT:
        raise StrakelError(f"kit {kit} is not supported; strakel draws for {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StrakelError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise StrakelError(f"kit folder {root} does not exist")
    return root


def flow_tracks_file(kit):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise StrakelError("FLOW_HOME is not set")
    return Path(flow_home) / "platforms" / kit / "make_tracks.tcl"


def kit_files(kit):
    kit_folder = kit_root(kit)
    root = kit_folder / "libs.ref" / "sg13g2_stdcell"
    return {
        "cell_lef": root / "lef" / "sg13g2_stdcell.lef",
        "tech_lef": root / "lef" / "sg13g2_tech.lef",
        "gds": root / "gds" / "sg13g2_stdcell.gds",
        "rules": kit_folder / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json",
    }


def _read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StrakelError(f"cannot read {path}: {error.strerror}") from None


def _block(text, opening, closing, path):
    match = re.search(opening + r"(.*?)" + closing, text, re.S)
    if not match:
        raise StrakelError(f"{path}: no {opening.strip()} block")
    return match.group(1)


def _number(block, key, path, what):
    match = re.search(r"^\s*" + key + r"\s+([-0-9.]+)\s*;", block, re.M)
    if not match:
        raise StrakelError(f"{path}: {what} has no {key}")
    return float(match.group(1))


def read_site(path):
    text = _read_text(path)
    block = _block(text, r"\bSITE\s+CoreSite\b", r"\bEND\s+CoreSite\b", path)
    match = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block)
    if not match:
        raise StrakelError(f"{path}: SITE CoreSite has no SIZE")
    return float(match.group(1)), float(match.group(2))


def read_rails(path, cell=REFERENCE_CELL):
    text = _read_text(path)
    block = _block(text, r"\bMACRO\s+" + cell + r"\s", r"\bEND\s+" + cell + r"\b", path)
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block)
    if not size:
        raise StrakelError(f"{path}: MACRO {cell} has no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    rails = {}
    for net, level in (("VSS", 0.0), ("VDD", height)):
        pin = _block(block, r"\bPIN\s+" + net + r"\b", r"\bEND\s+" + net + r"\b", path)
        rails_found = []
        for rect in re.findall(r"RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;", pin):
            x1, y1, x2, y2 = map(float, rect)
            if abs(x1) < 1e-9 and abs(x2 - width) < 1e-9 and y1 < level < y2:
                rails_found.append((y1, y2))
        if len(rails_found) != 1:
            raise StrakelError(f"{path}: MACRO {cell} pin {net} has no full-width rail across y = {level}")
        low, high = rails_found[0]
        if abs((low + high) / 2 - level) > 1e-6:
            raise StrakelError(f"{path}: MACRO {cell} rail {net} is not centred on y = {level}")
        rails[net] = round(high - low, 4)
    if abs(rails["VSS"] - rails["VDD"]) > 1e-6:
        raise StrakelError(f"{path}: MACRO {cell} rails differ in width")
    return {"width": rails["VSS"], "cell_height": height}


ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3")
RULES = ("NW.a", "NW.b", "NW.c", "NW.e", "NW.f", "pSD.b", "Gat.d", "Cnt.c")
NUMBER = r"(-?[0-9]+(?:\.[0-9]+)?)"


def read_layers(path):
    text = _read_text(path)
    layers = {}
    for layer in ROUTING_LAYERS:
        block = _block(text, r"\bLAYER\s+" + layer + r"\s", r"\bEND\s+" + layer + r"\b", path)
        direction = re.search(r"DIRECTION\s+(HORIZONTAL|VERTICAL)\s*;", block)
        if not direction:
            raise StrakelError(f"{path}: LAYER {layer} has no DIRECTION")
        spacing = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH[^;]*?WIDTH\s+0(?:\.0+)?\s+" + NUMBER, block)
        if not spacing:
            raise StrakelError(f"{path}: LAYER {layer} has no SPACINGTABLE row for width 0")
        layers[layer] = {
            "direction": direction.group(1).lower(),
            "width": _number(block, "WIDTH", path, f"LAYER {layer}"),
            "spacing": float(spacing.group(1)),
        }
    return layers


def read_via_landings(path, cut="Via1", below="Metal1"):
    text = _read_text(path)
    landings = set()
    for name, body in re.findall(r"^Via\s+(\S+)\s+DEFAULT\b(.*?)^\s*END\s+\1\b", text, re.M | re.S | re.I):
        rects = {}
        for layer, coordinates in re.findall(r"LAYER\s+(\S+)\s*;\s*RECT\s+([^;]*);", body):
            values = coordinates.split()
            if len(values) != 4:
                raise StrakelError(f"{path}: via {name} has a garbled RECT on {layer}")
            try:
                x1, y1, x2, y2 = map(float, values)
            except ValueError:
                raise StrakelError(f"{path}: via {name} has a garbled RECT on {layer}") from None
            rects[layer] = (round(x2 - x1, 4), round(y2 - y1, 4))
        cuts = len(re.findall(r"LAYER\s+" + re.escape(cut) + r"\s*;", body))
        if cuts == 1:
            if below not in rects:
                raise StrakelError(f"{path}: via {name} has no {below} rectangle")
            landings.add(rects[below])
    if not landings:
        raise StrakelError(f"{path}: no single-cut DEFAULT via on {cut}")
    return sorted(landings, reverse=True)


def read_rules(path, names=RULES):
    import json

    text = _read_text(path)
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise StrakelError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    rules = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(rules, dict):
        raise StrakelError(f"{path}: no drc_rules table")
    values = {}
    for name in names:
        key = name.replace(".", "_")
        if key not in rules:
            raise StrakelError(f"{path}: no rule {key}")
        value = rules[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise StrakelError(f"{path}: rule {key} is {value!r}, not a positive length")
        values[key] = float(value)
    return values


def read_router_tracks(path):
    text = _read_text(path)
    tracks = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "make_tracks":
            continue
        if len(words) != 10 or words[2::2] != ["-x_offset", "-x_pitch", "-y_offset", "-y_pitch"]:
            raise StrakelError(f"{path}: unparsed make_tracks line: {line.strip()!r}")
        try:
            values = [float(word) for word in words[3::2]]
        except ValueError:
            raise StrakelError(f"{path}: unparsed make_tracks line: {line.strip()!r}") from None
        if values[1] <= 0 or values[3] <= 0:
            raise StrakelError(f"{path}: make_tracks {words[1]} has a pitch that is not positive")
        tracks[words[1]] = dict(zip(("x_offset", "x_pitch", "y_offset", "y_pitch"), values))
    missing = [layer for layer in ROUTING_LAYERS if layer not in tracks]
    if missing:
        raise StrakelError(f"{path}: no make_tracks for {', '.join(missing)}")
    return {layer: tracks[layer] for layer in ROUTING_LAYERS}


def _merged(layout, cell, layer):
    import klayout.db as db

    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox() for polygon in region.each()]


def read_gds_edges(path, cell_name=REFERENCE_CELL, cell_height=None):
    import klayout.db as db

    if not Path(path).is_file():
        raise StrakelError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        first = str(error).splitlines()[0] if str(error) else "unreadable"
        raise StrakelError(f"{path}: not a readable GDS ({first})") from None
    if not layout.has_cell(cell_name):
        raise StrakelError(f"{path}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    unit = layout.dbu
    width_box = _merged(layout, cell, (189, 4))
    if len(width_box) != 1:
        raise StrakelError(f"{path}: {cell_name} has no single prBoundary (189/4)")
    width = width_box[0].right * unit
    height = width_box[0].top * unit
    if cell_height is not None and abs(height - cell_height) > 1e-6:
        raise StrakelError(f"{path}: {cell_name} is {height} um high, the LEF says {cell_height}")

    wells = _merged(layout, cell, NWELL)
    if len(wells) != 1:
        raise StrakelError(f"{path}: {cell_name} has {len(wells)} NWell shapes, expected 1")
    well = wells[0]

    implants = sorted(_merged(layout, cell, PSD), key=lambda box: box.bottom)
    if len(implants) != 2:
        raise StrakelError(f"{path}: {cell_name} has {len(implants)} pSD shapes, expected 2")
    tap_implant, pmos_implant = implants
    if not tap_implant.bottom < 0 < tap_implant.top:
        raise StrakelError(f"{path}: {cell_name} pSD does not cover the VSS tap strip")

    actives = _merged(layout, cell, ACTIV)
    full = [box for box in actives if box.left <= 0 and box.right * unit >= width - 1e-6]
    ptap = [box for box in full if box.bottom < 0 < box.top]
    ntap = [box for box in full if box.bottom * unit < height < box.top * unit]
    if len(ptap) != 1 or len(ntap) != 1:
        raise StrakelError(f"{path}: {cell_name} has no full-width tap strips on Activ")

    contacts = sorted(_merged(layout, cell, CONT), key=lambda box: (box.bottom, box.left))
    tap_contacts = [box for box in contacts if box.bottom < 0 < box.top]
    if len(tap_contacts) < 2:
        raise StrakelError(f"{path}: {cell_name} has fewer than two contacts on the VSS tap strip")

    def um(value):
        return round(value * unit, 4)

    return {
        "nwell": {
            "bottom": um(well.bottom),
            "top_above_row": round(um(well.top) - height, 4),
            "side_extension": um(-well.left),
        },
        "psd": {
            "tap_half_height": um(tap_implant.top),
            "pmos_bottom": um(pmos_implant.bottom),
            "pmos_top": um(pmos_implant.top),
            "side_extension": um(-tap_implant.left),
        },
        "tap": {
            "ptap_half_height": um(ptap[0].top),
            "ntap_bottom": um(ntap[0].bottom),
            "ntap_top": um(ntap[0].top),
            "contact_size": um(tap_contacts[0].width()),
            "contact_pitch": um(tap_contacts[1].left - tap_contacts[0].left),
            "contact_offset": um(tap_contacts[0].left),
        },
    }


def _toml_value(value):
    if isinstance(value, str):
        return '"' + value + '"'
    if isinstance(value, float):
        return repr(round(value, 4))
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    return str(value)


def render(data):
    lines = [
        "# generated by strakel template from the kit's LEF, GDS and DRC rule values and the flow's make_tracks.tcl; do not edit",
        "# the NWell and pSD edges are read from the kit's GDS, because the kit's LEF has no well or implant layers",
        "# track pitches and offsets are the flow's make_tracks.tcl, which the router uses; widths and spacings are the tech LEF's",
        "# rules are the kit's sg13g2_tech_default.json values under the rule deck's names, in um",
    ]
    for section, values in data.items():
        plain = {key: value for key, value in values.items() if not isinstance(value, dict)}
        nested = {key: value for key, value in values.items() if isinstance(value, dict)}
        lines.append("")
        lines.append(f"[{section}]")
        for key, value in plain.items():
            lines.append(f"{key} = {_toml_value(value)}")
        for name, table in nested.items():
            lines.append("")
            lines.append(f"[{section}.{name}]")
            for key, value in table.items():
                lines.append(f"{key} = {_toml_value(value)}")
    return "\n".join(lines) + "\n"


def build(kit=KIT):
    files = kit_files(kit)
    site_width, site_height = read_site(files["cell_lef"])
    rails = read_rails(files["cell_lef"])
    if abs(rails["cell_height"] - site_height) > 1e-6:
        raise StrakelError(f"{files['cell_lef']}: {REFERENCE_CELL} height differs from CoreSite")
    layers = read_layers(files["tech_lef"])
    landings = read_via_landings(files["tech_lef"])
    router = read_router_tracks(flow_tracks_file(kit))
    edges = read_gds_edges(files["gds"], cell_height=site_height)
    rules = read_rules(files["rules"])

    row = site_height
    height = 2 * row
    well = edges["nwell"]
    implant = edges["psd"]
    tap = edges["tap"]
    return {
        "kit": {"name": kit, "reference_cell": REFERENCE_CELL},
        "site": {
            "name": "DoubleSite",
            "width": site_width,
            "row_height": row,
            "height": height,
        },
        "rails": {
            "width": rails["width"],
            "vss_bottom": 0.0,
            "vdd": row,
            "vss_top": height,
        },
        "tracks": {name: {**layers[name], **router[name]} for name in ROUTING_LAYERS},
        "via1": {"metal1_landings": [list(landing) for landing in landings]},
        "rules": rules,
        "nwell": {
            "bottom": well["bottom"],
            "top": round(2 * row - well["bottom"], 4),
            "side_extension": well["side_extension"],
            "kit_top_above_row": well["top_above_row"],
        },
        "psd": {
            "side_extension": implant["side_extension"],
            "ptap_bottom": {"bottom": -implant["tap_half_height"], "top": implant["tap_half_height"]},
            "ptap_top": {
                "bottom": round(height - implant["tap_half_height"], 4),
                "top": round(height + implant["tap_half_height"], 4),
            },
            "pmos_bottom": {"bottom": implant["pmos_bottom"], "top": implant["pmos_top"]},
            "pmos_top": {
                "bottom": round(2 * row - implant["pmos_top"], 4),
                "top": round(2 * row - implant["pmos_bottom"], 4),
            },
        },
        "taps": {
            "contact_size": tap["contact_size"],
            "contact_pitch": tap["contact_pitch"],
            "contact_offset": tap["contact_offset"],
            "ptap_bottom": {"bottom": -tap["ptap_half_height"], "top": tap["ptap_half_height"]},
            "ntap": {"bottom": tap["ntap_bottom"], "top": tap["ntap_top"]},
            "ptap_top": {
                "bottom": round(height - tap["ptap_half_height"], 4),
                "top": round(height + tap["ptap_half_height"], 4),
            },
        },
    }


def write(output, kit=KIT):
    data = build(kit)
    text = render(data)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_suffix(output.suffix + ".partial")
    temporary.write_text(text)
    os.replace(temporary, output)
    return data


def load(path="tech/template.toml"):
    import tomllib

    path = Path(path)
    if not path.is_file():
        raise StrakelError(f"{path} does not exist; run strakel template")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StrakelError(f"{path}: {error}") from None
