import math
import re
from pathlib import Path

from strakel.errors import StrakelError

PIN_LAYER = "Metal1"
ACCESS_LAYER = "Metal2"
LEAST_COLUMNS = 2
RECT = re.compile(r"^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;$")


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


def read_macro(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StrakelError(f"cannot read {path}: {error.strerror}") from None
    macro = re.search(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S)
    if not macro:
        raise StrakelError(f"{path}: no MACRO block")
    name, body = macro.group(1), macro.group(2)
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
    if not size:
        raise StrakelError(f"{path}: MACRO {name} has no SIZE")
    cell = {"name": name, "width": float(size.group(1)), "height": float(size.group(2)), "pins": {}, "obstructions": {}}

    pin, use, layer, section = None, None, None, None
    for raw in body.splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if words[0] == "PIN" and section is None:
            pin, use, section = words[1], "SIGNAL", "pin"
            cell["pins"][pin] = {"use": use, "layers": {}}
        elif words[0] == "END" and section == "pin" and len(words) == 2 and words[1] == pin:
            pin, layer, section = None, None, None
        elif words[0] == "OBS" and section is None:
            section, layer = "obs", None
        elif words[0] == "END" and section == "obs" and len(words) == 1:
            section, layer = None, None
        elif words[0] == "USE" and section == "pin":
            cell["pins"][pin]["use"] = words[1].rstrip(";")
        elif words[0] == "LAYER" and section in ("pin", "obs"):
            layer = words[1]
        elif words[0] == "RECT" and section in ("pin", "obs"):
            if layer is None:
                raise StrakelError(f"{path}: RECT before LAYER in {pin or 'OBS'}")
            target = cell["pins"][pin]["layers"] if section == "pin" else cell["obstructions"]
            target.setdefault(layer, []).append(_rect(line, path))
        elif section is None and words[0] not in ("CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE"):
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


def _clear(x, low, high, blockers, wire, spacing):
    for x1, y1, x2, y2 in blockers:
        if x1 < x + wire / 2 + spacing and x2 > x - wire / 2 - spacing and y1 < high + spacing and y2 > low - spacing:
            return False
    return True


def columns(rects, blockers, height, tracks, landings, wire, spacing):
    """Track positions at which a Via1 lands inside one rectangle and a Metal2 wire leaves the cell."""
    found = set()
    for x in tracks:
        for x1, y1, x2, y2 in rects:
            for landing_width, landing_height in landings:
                if x - landing_width / 2 < x1 - 1e-9 or x + landing_width / 2 > x2 + 1e-9:
                    continue
                if y2 - y1 < landing_height - 1e-9:
                    continue
                highest = y2 - landing_height / 2
                lowest = y1 + landing_height / 2
                pad = max(landing_height, landing_width) / 2
                up = _clear(x, highest - pad, height, blockers, wire, spacing)
                down = _clear(x, 0.0, lowest + pad, blockers, wire, spacing)
                if up or down:
                    found.add(round(x, 6))
    return found


def access(cell, data):
    """Least count of Metal2 access columns of each signal pin over every phase and both x flips."""
    router = data["tracks"][ACCESS_LAYER]
    pitch = router["x_pitch"]
    landings = [tuple(landing) for landing in data["via1"]["metal1_landings"]]
    wire, spacing = router["width"], router["spacing"]
    width, height = cell["width"], cell["height"]
    metal2 = list(cell["obstructions"].get(ACCESS_LAYER, []))
    for other in cell["pins"].values():
        metal2 += other["layers"].get(ACCESS_LAYER, [])
    result = {}
    for name, pin in cell["pins"].items():
        if pin["use"] in ("POWER", "GROUND"):
            continue
        rects = pin["layers"].get(PIN_LAYER, [])
        if not rects:
            raise StrakelError(f"{cell['name']}: pin {name} has no {PIN_LAYER} shape")
        worst = None
        for flip in (False, True):
            shapes = [_mirrored(rect, width) for rect in rects] if flip else rects
            blockers = [_mirrored(rect, width) for rect in metal2] if flip else metal2
            for phase in phases(data["site"]["width"], pitch):
                first = math.ceil((phase - 1e-9) / pitch)
                tracks = [index * pitch - phase + router["x_offset"] for index in range(first, int(width / pitch) + 2)]
                tracks = [x for x in tracks if -1e-9 <= x <= width + 1e-9]
                count = len(columns(shapes, blockers, height, tracks, landings, wire, spacing))
                if worst is None or count < worst["columns"]:
                    worst = {"columns": count, "phase": phase, "flipped": flip}
        result[name] = worst
    return result


def failing(result):
    return {name: worst for name, worst in result.items() if worst["columns"] < LEAST_COLUMNS}
