import math
import re
from pathlib import Path

from strakel.errors import StrakelError

PIN_LAYER = "Metal1"
ACCESS_LAYER = "Metal2"
LEAST_COLUMNS = 2
STUB_WIDTHS = 3
UPPER_LAYERS = ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
                "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
RECT = re.compile(r"^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;$")
MACRO_WORDS = {"CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE", "PROPERTY", "EEQ", "LEQ"}
PIN_WORDS = {"DIRECTION", "USE", "SHAPE", "PORT", "NETEXPR", "MUSTJOIN", "TAPERRULE", "SUPPLYSENSITIVITY",
             "GROUNDSENSITIVITY", "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNADIFFAREA", "ANTENNAPARTIALMETALAREA",
             "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAPARTIALCUTAREA", "ANTENNAMAXAREACAR", "ANTENNAMAXSIDEAREACAR",
             "ANTENNAMAXCUTCAR"}


def _rect(line, path):
    match = RECT.match(line)
    if not match:
        raise StrakelError(f"{path}: unparsed line {line!r}")
    try:
        x1, y1, x2, y2 = (float(value) for value in match.groups())
    except ValueError:
        raise StrakelError(f"{path}: unparsed line {line!r}") from None
    if x2 <= x1 or y2 <= y1:
        raise StrakelError(f"{path}: empty rectangle {line!r}")
    return (x1, y1, x2, y2)


def read_macro(path, name=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StrakelError(f"cannot read {path}: {error.strerror}") from None
    pattern = re.escape(name) if name else r"\S+"
    macro = re.search(r"^MACRO\s+(" + pattern + r")\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S)
    if not macro:
        raise StrakelError(f"{path}: no MACRO {name} block" if name else f"{path}: no MACRO block")
    name, body = macro.group(1), macro.group(2)
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
    if not size:
        raise StrakelError(f"{path}: MACRO {name} has no SIZE")
    cell = {"name": name, "width": float(size.group(1)), "height": float(size.group(2)), "pins": {}, "obstructions": {}}

    pin, layer, section = None, None, None
    for raw in body.splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if section is None:
            if words[0] == "PIN" and len(words) == 2:
                pin, section = words[1], "pin"
                cell["pins"][pin] = {"use": "SIGNAL", "layers": {}}
            elif words[0] == "OBS":
                section, layer = "obs", None
            elif words[0] not in MACRO_WORDS:
                raise StrakelError(f"{path}: unparsed line {line!r}")
        elif words[0] == "END" and section == "pin" and words[1:] == [pin]:
            pin, layer, section = None, None, None
        elif words[0] == "END" and section == "obs" and len(words) == 1:
            section, layer = None, None
        elif words[0] == "END" and section == "pin" and len(words) == 1:
            layer = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            if layer is None:
                raise StrakelError(f"{path}: RECT before LAYER in {pin or 'OBS'}")
            target = cell["pins"][pin]["layers"] if section == "pin" else cell["obstructions"]
            target.setdefault(layer, []).append(_rect(line, path))
        elif words[0] == "USE" and section == "pin":
            cell["pins"][pin]["use"] = words[1].rstrip(";")
        elif section == "pin" and words[0] in PIN_WORDS or section == "obs" and words[0] == "CLASS":
            continue
        else:
            raise StrakelError(f"{path}: unparsed line {line!r}")
    if section is not None:
        raise StrakelError(f"{path}: MACRO {name} ends inside {pin or 'OBS'}")
    return cell


def phases(site_width, pitch, limit=1000):
    """Offsets of the router's track grid against a cell placed on any site."""
    found = set()
    for index in range(limit):
        found.add(round(math.fmod(index * site_width, pitch), 6) % round(pitch, 6))
    return sorted(round(value, 6) for value in found)


def _mirrored(rect, width):
    x1, y1, x2, y2 = rect
    return (round(width - x2, 6), y1, round(width - x1, 6), y2)


def _apart(box, rects, spacing):
    x1, y1, x2, y2 = box
    for left, bottom, right, top in rects:
        if left < x2 + spacing - 1e-9 and right > x1 - spacing + 1e-9 and bottom < y2 + spacing - 1e-9 \
                and top > y1 - spacing + 1e-9:
            return False
    return True


def _inside(x, y, rects):
    return any(x1 - 1e-9 <= x <= x2 + 1e-9 and y1 - 1e-9 <= y <= y2 + 1e-9 for x1, y1, x2, y2 in rects)


def columns(pin, others, metal2, size, tracks, landings, rules):
    """Track positions at which a single-cut Via1 can stand on the pin.

    The via's centre lies on the pin's merged Metal1, its Metal1 landing stays inside the cell and
    the Metal1 spacing away from every other Metal1 shape of the cell, and its Metal2 with a stub of
    three Metal2 widths up or down stays the Metal2 spacing away from every Metal2 shape of the cell.
    """
    width, height = size
    wire = rules["metal2_width"]
    found = set()
    for x in tracks:
        for landing_width, landing_height in landings:
            half = landing_height / 2
            stub = STUB_WIDTHS * wire
            # the feasible centres form intervals whose ends are among these heights
            heights = [half, height - half]
            for x1, y1, x2, y2 in pin:
                if x1 - 1e-9 <= x <= x2 + 1e-9:
                    heights += [y1, y2]
            for bottom, top in [(rect[1], rect[3]) for rect in others]:
                heights += [bottom - rules["metal1_spacing"] - half, top + rules["metal1_spacing"] + half]
            for bottom, top in [(rect[1], rect[3]) for rect in metal2]:
                heights += [bottom - rules["metal2_spacing"] - stub - half, top + rules["metal2_spacing"] + stub + half]
            for y in sorted(set(round(value, 6) for value in heights)):
                if not _inside(x, y, pin) or x in found:
                    continue
                landing = (x - landing_width / 2, y - half, x + landing_width / 2, y + half)
                if landing[0] < -1e-9 or landing[2] > width + 1e-9 or landing[1] < -1e-9 or landing[3] > height + 1e-9:
                    continue
                if not _apart(landing, others, rules["metal1_spacing"]):
                    continue
                up = (x - wire / 2, landing[1], x + wire / 2, landing[3] + stub)
                down = (x - wire / 2, landing[1] - stub, x + wire / 2, landing[3])
                if _apart(up, metal2, rules["metal2_spacing"]) or _apart(down, metal2, rules["metal2_spacing"]):
                    found.add(x)
                    break
    return found


def access(cell, data):
    """Least count of Metal2 access columns of each signal pin over every phase and both x flips."""
    router = data["tracks"][ACCESS_LAYER]
    pitch = router["x_pitch"]
    landings = [tuple(landing) for landing in data["via1"]["metal1_landings"]]
    rules = {
        "metal1_spacing": data["tracks"][PIN_LAYER]["spacing"],
        "metal2_spacing": router["spacing"],
        "metal2_width": router["width"],
    }
    width, height = cell["width"], cell["height"]
    metal1 = {name: pin["layers"].get(PIN_LAYER, []) for name, pin in cell["pins"].items()}
    metal2 = list(cell["obstructions"].get(ACCESS_LAYER, []))
    for other in cell["pins"].values():
        metal2 += other["layers"].get(ACCESS_LAYER, [])
    result = {}
    for name, pin in cell["pins"].items():
        if pin["use"] in ("POWER", "GROUND"):
            continue
        rects = metal1[name]
        if not rects:
            raise StrakelError(f"{cell['name']}: pin {name} has no {PIN_LAYER} shape")
        foreign = list(cell["obstructions"].get(PIN_LAYER, []))
        for other, shapes in metal1.items():
            if other != name:
                foreign += shapes
        layers = sorted(layer for layer in pin["layers"] if layer in UPPER_LAYERS)
        worst = None
        for flip in (False, True):
            turn = (lambda rect: _mirrored(rect, width)) if flip else (lambda rect: rect)
            shapes = [turn(rect) for rect in rects]
            others = [turn(rect) for rect in foreign]
            blockers = [turn(rect) for rect in metal2]
            for phase in phases(data["site"]["width"], pitch):
                first = math.ceil((phase - 1e-9) / pitch)
                tracks = [index * pitch - phase + router["x_offset"] for index in range(first, int(width / pitch) + 2)]
                tracks = [round(x, 6) for x in tracks if -1e-9 <= x <= width + 1e-9]
                count = len(columns(shapes, others, blockers, (width, height), tracks, landings, rules))
                if worst is None or count < worst["columns"]:
                    worst = {"columns": count, "phase": phase, "flipped": flip}
        worst["other_layers"] = layers
        result[name] = worst
    return result


def failing(result):
    """Pins with fewer access columns than the rule asks, or with shapes on Via1 and above."""
    return {name: worst for name, worst in result.items()
            if worst["columns"] < LEAST_COLUMNS or worst["other_layers"]}


def side_clearance(cell, data):
    """Metal2 shapes nearer a side edge than the Metal2 spacing, where a neighbour's access column can run."""
    spacing = data["tracks"][ACCESS_LAYER]["spacing"]
    shapes = list(cell["obstructions"].get(ACCESS_LAYER, []))
    for pin in cell["pins"].values():
        shapes += pin["layers"].get(ACCESS_LAYER, [])
    return [rect for rect in shapes if rect[0] < spacing - 1e-9 or rect[2] > cell["width"] - spacing + 1e-9]
