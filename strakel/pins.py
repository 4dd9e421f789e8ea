import os
import re
import shutil
import subprocess
from pathlib import Path

from strakel import template
from strakel.errors import StrakelError

SCRIPT = Path(__file__).with_name("pin_access.tcl")
ACCESS_LAYER = "Metal2"
LEAST_POINTS = 2
TIMEOUT = 300
OFFSETS = range(7)
PLACEMENTS = [(orient, offset) for orient in ("R0", "MY") for offset in OFFSETS]
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
ACCESS = re.compile(r"access (\S+) (\d+) (R0|MY) (\S+) (\d+)")
POINT = re.compile(r"point (\S+) (\d+) (R0|MY) (\S+) (-?\d+) (-?\d+) (\S+)")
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


def _lines(path):
    try:
        return Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return []


def _failure(folder):
    """The line that says why OpenROAD stopped: the LEF parser's complaint, else the Tcl error."""
    output = [line.strip() for line in _lines(folder / "openroad.log") if line.strip()]
    errors = [line.strip() for line in _lines(folder / "openroad.err") if line.strip()]
    for line in output:
        if "LEFPARS" in line:
            return line.split("Error: ", 1)[-1]
    for line in output + errors:
        if line.startswith("Error:"):
            return line
    lines = errors or output
    return lines[-1] if lines else "no message"


def run(cell, lef, site_lef, folder, timeout=TIMEOUT):
    """OpenROAD's pin access search on the cell at every placement, as the text of its standard output."""
    if not NAME.fullmatch(cell):
        raise StrakelError(f"{cell!r} is not a cell name")
    lef, site_lef, folder = Path(lef).resolve(), Path(site_lef).resolve(), Path(folder)
    for path in (lef, site_lef):
        if not path.is_file():
            raise StrakelError(f"cannot read {path}: no such file")
    if shutil.which("openroad") is None:
        raise StrakelError("openroad is not on PATH")
    kit = template.kit_files(template.KIT)
    tracks = template.flow_tracks_file(template.KIT)
    for path in (kit["tech_lef"], kit["cell_lef"], tracks):
        if not path.is_file():
            raise StrakelError(f"cannot read {path}: no such file")

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    environment = dict(os.environ, PIN_CELL=cell, PIN_LEF=str(lef), PIN_SITE_LEF=str(site_lef),
                       PIN_TECH_LEF=str(kit["tech_lef"]), PIN_KIT_LEF=str(kit["cell_lef"]), PIN_TRACKS=str(tracks))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(SCRIPT)]
    output, errors = folder / "openroad.log", folder / "openroad.err"
    with open(output, "w") as out, open(errors, "w") as err:
        try:
            code = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=out,
                                  stderr=err, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise StrakelError(f"{cell}: openroad timed out after {timeout:g} s; log in {output}") from None
    if code != 0:
        raise StrakelError(f"{cell}: openroad exited with {code}: {_failure(folder)} (run folder {folder})")
    return output.read_text()


def parse(text, cell, source="openroad output"):
    """Access point counts of each signal pin at each placement, from the script's access and point lines."""
    counts, points = {}, {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not words or words[0] not in ("access", "point"):
            continue
        pattern = ACCESS if words[0] == "access" else POINT
        match = pattern.fullmatch(line)
        if not match or match.group(1) != cell or int(match.group(2)) not in OFFSETS:
            raise StrakelError(f"{source}, line {number}: unparsed line {line!r}")
        key = (match.group(4), match.group(3), int(match.group(2)))
        if words[0] == "access":
            if key in counts:
                raise StrakelError(f"{source}, line {number}: second access line for {key[0]} at {key[2]} {key[1]}")
            counts[key] = int(match.group(5))
        else:
            points[key] = points.get(key, 0) + 1

    pin_names = list(dict.fromkeys(pin for pin, _, _ in counts))
    if not pin_names:
        raise StrakelError(f"{source}: no access line for {cell}")
    for pin in pin_names:
        for orient, offset in PLACEMENTS:
            if (pin, orient, offset) not in counts:
                raise StrakelError(f"{source}: no access line for {pin} at {offset} {orient}")
    for key in set(counts) | set(points):
        if points.get(key, 0) != counts.get(key, 0):
            raise StrakelError(f"{source}: {key[0]} at {key[2]} {key[1]} has {points.get(key, 0)} point lines "
                               f"against an access count of {counts.get(key, 0)}")
    return {pin: {(orient, offset): counts[(pin, orient, offset)] for orient, offset in PLACEMENTS}
            for pin in pin_names}


def least(counts):
    """Least count of each pin, at the first placement in PLACEMENTS order that has it."""
    result = {}
    for pin, placements in counts.items():
        fewest = min(placements.values())
        orient, offset = next(place for place in PLACEMENTS if placements[place] == fewest)
        result[pin] = {
            "points": fewest,
            "orient": orient,
            "offset": offset,
            "placements": sum(1 for count in placements.values() if count == fewest),
        }
    return result


def failing(result):
    return {pin: worst for pin, worst in result.items() if worst["points"] < LEAST_POINTS}


def measure(cell, lef, site_lef, folder, timeout=TIMEOUT):
    text = run(cell, lef, site_lef, folder, timeout)
    return least(parse(text, cell, str(Path(folder) / "openroad.log")))


def side_clearance(cell, data):
    """Metal2 shapes nearer a side edge than the Metal2 spacing.

    The search places the cell alone, so it cannot see such a shape block a neighbour's access point.
    """
    spacing = data["tracks"][ACCESS_LAYER]["spacing"]
    shapes = list(cell["obstructions"].get(ACCESS_LAYER, []))
    for pin in cell["pins"].values():
        shapes += pin["layers"].get(ACCESS_LAYER, [])
    return [rect for rect in shapes if rect[0] < spacing - 1e-9 or rect[2] > cell["width"] - spacing + 1e-9]
