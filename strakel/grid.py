import bisect
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from strakel import template
from strakel.errors import StrakelError

PACKAGE = Path(__file__).resolve().parent
SCRIPT = PACKAGE / "rail_grid.tcl"
OPENROAD_TIMEOUT = 600
PAD_LAYERS = ("Metal2", "Metal3")
ORIENTS = ("R0", "MY", "MX", "R180")
NETS = ("VDD", "VSS")
RAILS = ("bottom", "middle", "top")
FIELDS = {
    "units": ("int",),
    "core": ("int",) * 4,
    "rail": ("net",) + ("int",) * 4,
    "stripe": ("net",) + ("int",) * 4,
    "via": ("net", "int", "int", "name", "name", "name"),
    "pad": ("net", "int", "int", "layer") + ("int",) * 4,
    "instance": ("name", "name", "orient") + ("int",) * 4,
    "shape": ("name", "layer", "name") + ("int",) * 4,
    "end": (),
}


def spacing_tables(path, layers=PAD_LAYERS):
    """Each layer's SPACINGTABLE PARALLELRUNLENGTH of a tech LEF, in um."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StrakelError(f"cannot read {path}: {error.strerror}") from None
    tables = {}
    for layer in layers:
        block = re.search(r"^LAYER\s+" + re.escape(layer) + r"\s*$(.*?)^END\s+" + re.escape(layer) + r"\s*$",
                          text, re.M | re.S)
        if not block:
            raise StrakelError(f"{path}: no LAYER {layer}")
        statement = re.search(r"^\s*SPACINGTABLE\s+PARALLELRUNLENGTH\s+([^;]*);", block.group(1), re.M)
        if not statement:
            raise StrakelError(f"{path}: LAYER {layer} has no SPACINGTABLE PARALLELRUNLENGTH")
        parts = re.split(r"\bWIDTH\b", statement.group(1))
        try:
            lengths = [float(word) for word in parts[0].split()]
            rows = []
            for part in parts[1:]:
                values = [float(word) for word in part.split()]
                if len(values) != len(lengths) + 1:
                    raise ValueError
                rows.append((values[0], values[1:]))
        except ValueError:
            raise StrakelError(f"{path}: LAYER {layer} has a SPACINGTABLE that cannot be read") from None
        if not lengths or not rows:
            raise StrakelError(f"{path}: LAYER {layer} has a SPACINGTABLE that cannot be read")
        tables[layer] = {"lengths": lengths, "rows": rows}
    return tables


def required_spacing(table, width, length, units):
    """Spacing in database units for the wider shape's width and the parallel run length, both in database units."""
    row = table["rows"][0][1]
    for threshold, spacings in table["rows"]:
        if width > round(threshold * units):
            row = spacings
    column = 0
    for index, threshold in enumerate(table["lengths"]):
        if length > round(threshold * units):
            column = index
    return round(row[column] * units)


def _values(kinds, words):
    values = []
    for kind, word in zip(kinds, words):
        if kind == "int":
            if not re.fullmatch(r"-?\d+", word):
                raise ValueError
            values.append(int(word))
        elif kind == "net" and word not in NETS or kind == "orient" and word not in ORIENTS \
                or kind == "layer" and word not in PAD_LAYERS:
            raise ValueError
        else:
            values.append(word)
    return values


def parse(text, source="rail_grid output"):
    data = {"units": None, "core": None, "rails": [], "stripes": [], "vias": [], "pads": [],
            "instances": {}, "shapes": []}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        kinds = FIELDS.get(words[0]) if words else None
        try:
            if kinds is None or ended or len(words) != len(kinds) + 1:
                raise ValueError
            values = _values(kinds, words[1:])
            if kinds[-4:] == ("int",) * 4 and (values[-2] <= values[-4] or values[-1] <= values[-3]):
                raise ValueError
            if words[0] != "units" and data["units"] is None:
                raise ValueError
        except ValueError:
            raise StrakelError(f"{source} line {number} unparsed: {line!r}") from None

        keyword = words[0]
        if keyword == "units":
            if data["units"] is not None or values[0] <= 0:
                raise StrakelError(f"{source} line {number} unparsed: {line!r}")
            data["units"] = values[0]
        elif keyword == "core":
            data["core"] = tuple(values)
        elif keyword in ("rail", "stripe"):
            data[keyword + "s"].append({"net": values[0], "box": tuple(values[1:])})
        elif keyword == "via":
            net, x, y, bottom, top, name = values
            data["vias"].append({"net": net, "at": (x, y), "bottom": bottom, "top": top, "name": name})
        elif keyword == "pad":
            net, x, y, layer = values[:4]
            data["pads"].append({"net": net, "at": (x, y), "layer": layer, "box": tuple(values[4:])})
        elif keyword == "instance":
            name, master, orient = values[:3]
            if name in data["instances"]:
                raise StrakelError(f"{source} line {number}: instance {name} listed twice")
            data["instances"][name] = {"name": name, "master": master, "orient": orient, "box": tuple(values[3:])}
        elif keyword == "shape":
            name, layer, owner = values[:3]
            if name not in data["instances"]:
                raise StrakelError(f"{source} line {number}: shape of unlisted instance {name}")
            data["shapes"].append({"instance": name, "layer": layer, "owner": owner, "box": tuple(values[3:])})
        else:
            ended = True
    if not ended:
        raise StrakelError(f"{source} ends before its end line")
    if data["core"] is None:
        raise StrakelError(f"{source} has no core line")
    return data


def stacks(data):
    """Via stacks from Metal1 up, by net and location, with their Metal2 and Metal3 pads."""
    found = {}
    for via in data["vias"]:
        if via["bottom"] == "Metal1":
            found.setdefault((via["net"], via["at"]), {"net": via["net"], "at": via["at"], "pads": {}})
    for pad in data["pads"]:
        stack = found.get((pad["net"], pad["at"]))
        if stack is None:
            raise StrakelError(f"{pad['layer']} pad of {pad['net']} at {pad['at']} has no via from Metal1 below it")
        boxes = stack["pads"].setdefault(pad["layer"], [])
        if pad["box"] not in boxes:
            boxes.append(pad["box"])
    return [found[key] for key in sorted(found)]


def pad_sizes(data, found):
    """Distinct pad sizes on each layer, with their count, the height of the rail under them and how far
    they reach past it in y."""
    sizes = {}
    for stack in found:
        x, y = stack["at"]
        under = [rail["box"] for rail in data["rails"] if rail["net"] == stack["net"]
                 and rail["box"][0] <= x <= rail["box"][2] and rail["box"][1] <= y <= rail["box"][3]]
        if len(under) != 1:
            raise StrakelError(f"via stack of {stack['net']} at {stack['at']} stands on {len(under)} Metal1 rails")
        rail = under[0]
        for layer, boxes in stack["pads"].items():
            for box in boxes:
                past = max(rail[1] - box[1], box[3] - rail[3], 0)
                key = (layer, box[2] - box[0], box[3] - box[1], rail[3] - rail[1], past)
                sizes[key] = sizes.get(key, 0) + 1
    return sizes


def _gap(first, second):
    dx = max(first[0] - second[2], second[0] - first[2], 0)
    dy = max(first[1] - second[3], second[1] - first[3], 0)
    run = max(min(first[2], second[2]) - max(first[0], second[0]), min(first[3], second[3]) - max(first[1], second[1]))
    return dx, dy, run


def compare(data, tables):
    """Overlaps of pads with instance shapes, and gaps under the layer's spacing."""
    units = data["units"]
    widest = max(round(spacing * units) for table in tables.values() for row in table["rows"] for spacing in row[1])
    overlaps, gaps = [], []
    for layer in PAD_LAYERS:
        pads = sorted({(pad["box"], pad["net"]) for pad in data["pads"] if pad["layer"] == layer},
                      key=lambda item: (item[0][1], item[0]))
        bottoms = [box[1] for box, net in pads]
        tallest = max((box[3] - box[1] for box, net in pads), default=0)
        for shape in data["shapes"]:
            if shape["layer"] != layer:
                continue
            box = shape["box"]
            start = bisect.bisect_left(bottoms, box[1] - widest - tallest)
            stop = bisect.bisect_right(bottoms, box[3] + widest)
            for pad, net in pads[start:stop]:
                dx, dy, run = _gap(pad, box)
                found = {"instance": shape["instance"], "master": data["instances"][shape["instance"]]["master"],
                         "layer": layer, "owner": shape["owner"], "net": net, "pad": pad, "shape": box}
                if dx == 0 and dy == 0:
                    overlaps.append(found)
                    continue
                width = max(min(pad[2] - pad[0], pad[3] - pad[1]), min(box[2] - box[0], box[3] - box[1]))
                spacing = required_spacing(tables[layer], width, run, units)
                if dx * dx + dy * dy < spacing * spacing:
                    found.update(distance=(dx * dx + dy * dy) ** 0.5, spacing=spacing)
                    gaps.append(found)
    return overlaps, gaps


def _local(instance, box):
    x1, y1, x2, y2 = instance["box"]
    if instance["orient"] in ("MY", "R180"):
        left, right = x2 - box[2], x2 - box[0]
    else:
        left, right = box[0] - x1, box[2] - x1
    return max(left, 0), min(right, x2 - x1)


def coverage(data, cells):
    """Stretches of each cell's rails, in every orientation and pad layer, that no via stack covers."""
    covered = {}
    widths = {}
    pads = {}
    for pad in data["pads"]:
        pads.setdefault(pad["at"][1], []).append(pad)
    for instance in data["instances"].values():
        if instance["master"] not in cells:
            continue
        x1, y1, x2, y2 = instance["box"]
        widths[instance["master"]] = x2 - x1
        heights = {"bottom": y1, "middle": (y1 + y2) // 2, "top": y2}
        if instance["orient"] in ("MX", "R180"):
            heights["bottom"], heights["top"] = y2, y1
        for rail, y in heights.items():
            for pad in pads.get(y, []):
                box = pad["box"]
                if box[2] > x1 and box[0] < x2:
                    key = (instance["master"], instance["orient"], pad["layer"], rail)
                    covered.setdefault(key, []).append(_local(instance, box))
    problems = []
    units = data["units"]
    for cell in cells:
        if not any(key[0] == cell for key in covered):
            problems.append(f"no instance of {cell} under a stripe")
            continue
        for orient in ORIENTS:
            if not any(key[:2] == (cell, orient) for key in covered):
                problems.append(f"no instance of {cell} in {orient} under a stripe")
                continue
            for layer in PAD_LAYERS:
                for rail in RAILS:
                    reach = 0
                    for left, right in sorted(covered.get((cell, orient, layer, rail), [])):
                        if left > reach:
                            break
                        reach = max(reach, right)
                    if reach < widths[cell]:
                        problems.append(f"{cell} {orient}: {layer} pads leave the {rail} rail from x = "
                                        f"{reach / units:.3f} um uncovered")
    return problems


def run(cells, lefs, pdn, folder):
    """Run rail_grid.tcl in OpenROAD and return the text of its results."""
    if shutil.which("openroad") is None:
        raise StrakelError("openroad is not on PATH")
    kit = template.kit_files(template.KIT)
    platform = template.flow_tracks_file(template.KIT).parent
    needed = [kit["tech_lef"], kit["cell_lef"], Path(lefs["DoubleSite"])] + [Path(lefs[cell]) for cell in cells]
    needed += [platform / "make_tracks.tcl", Path(pdn)]
    for path in needed:
        if not path.is_file():
            raise StrakelError(f"{path} does not exist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "rail_grid.txt"
    log = folder / "openroad.log"
    output.unlink(missing_ok=True)
    environment = dict(os.environ)
    environment.update({
        "GRID_PLATFORM": str(platform),
        "GRID_CELLS": " ".join(cells),
        "GRID_TECH_LEF": str(kit["tech_lef"]),
        "GRID_KIT_LEF": str(kit["cell_lef"]),
        "GRID_SITE_LEF": str(Path(lefs["DoubleSite"]).resolve()),
        "GRID_CELL_LEFS": " ".join(str(Path(lefs[cell]).resolve()) for cell in cells),
        "GRID_PDN": str(Path(pdn).resolve()),
        "GRID_OUTPUT": str(output.resolve()),
    })
    command = ["openroad", "-threads", "1", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=OPENROAD_TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise StrakelError(f"openroad did not finish rail_grid.tcl within {OPENROAD_TIMEOUT} s") from None
    seconds = time.monotonic() - start
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.startswith("Error") or line.startswith("[ERROR")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise StrakelError(f"openroad failed on rail_grid.tcl: {detail} (see {log})")
    if not output.is_file():
        raise StrakelError(f"openroad wrote no {output}")
    return output.read_text(), seconds


def report(data, tables, cells):
    """Lines of the report and the count of faults (overlaps and gaps under the spacing)."""
    units = data["units"]
    found = stacks(data)
    if not found:
        raise StrakelError("the power grid has no via stack from Metal1")
    problems = coverage(data, cells)
    if problems:
        raise StrakelError("; ".join(problems))

    def um(value):
        return f"{value / units:.3f}"

    def box(rect):
        return f"({' '.join(um(value) for value in rect)})"

    counts = {net: sum(1 for stack in found if stack["net"] == net) for net in NETS}
    core = data["core"]
    inside = sum(1 for stack in found if core[0] <= stack["at"][0] <= core[2])
    stripes = {net: sum(1 for stripe in data["stripes"] if stripe["net"] == net
                        and core[0] <= stripe["box"][0] and stripe["box"][2] <= core[2]) for net in NETS}
    lines = [f"via stacks from Metal1: {len(found)} ({', '.join(f'{net} {count}' for net, count in counts.items())}), "
             f"{inside} inside the core and {len(found) - inside} under the ring",
             f"TopMetal1 stripes inside the core: {', '.join(f'{net} {count}' for net, count in stripes.items())}"]
    for (layer, width, height, rail, past), count in sorted(pad_sizes(data, found).items()):
        if past:
            relation = f"reaching {um(past)} um past the {um(rail)} um rail in y"
        else:
            relation = f"inside the {um(rail)} um rail in y"
        lines.append(f"{layer} pad {um(width)} x {um(height)} um at {count} stacks, {relation}")
    overlaps, gaps = compare(data, tables)
    for item in overlaps:
        lines.append(f"overlap {item['instance']} {item['master']} {item['layer']} {item['owner']}: "
                     f"{item['net']} pad {box(item['pad'])} cell {box(item['shape'])}")
    for item in gaps:
        lines.append(f"gap {item['instance']} {item['master']} {item['layer']} {item['owner']}: "
                     f"{item['net']} pad {box(item['pad'])} cell {box(item['shape'])} "
                     f"{item['distance'] / units:.3f} um, needs {um(item['spacing'])} um")
    by_cell = {}
    for item in overlaps:
        key = (item["master"], item["layer"])
        by_cell[key] = by_cell.get(key, 0) + 1
    for (master, layer), count in sorted(by_cell.items()):
        lines.append(f"overlaps of {master} on {layer}: {count}")
    instances = sum(1 for instance in data["instances"].values() if instance["master"] in cells)
    lines.append(f"rail grid: {len(found)} stacks, {instances} cell instances, "
                 f"{len(overlaps)} overlaps, {len(gaps)} gaps under the spacing")
    return lines, len(overlaps) + len(gaps)


def check(cells, lefs, pdn, folder):
    """Run the grid over the cells' LEF views and report; returns the lines, the fault count and the wall time."""
    tables = spacing_tables(template.kit_files(template.KIT)["tech_lef"])
    text, seconds = run(cells, lefs, pdn, folder)
    data = parse(text, str(Path(folder) / "rail_grid.txt"))
    lines, faults = report(data, tables, cells)
    return lines, faults, seconds


def platform_pdn():
    return template.flow_tracks_file(template.KIT).parent / "pdn.tcl"
