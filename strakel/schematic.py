import os
import re
import shutil
import subprocess
from pathlib import Path

from strakel import template
from strakel.errors import StrakelError

XSCHEM_TIMEOUT = 300


def xschemrc(kit):
    path = template.kit_root(kit) / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise StrakelError(f"{path} does not exist")
    return path


def netlist(cell, root, kit=template.KIT):
    root = Path(root)
    source = root / "cells" / cell / f"{cell}.sch"
    if not source.is_file():
        raise StrakelError(f"{source} does not exist")
    if shutil.which("xschem") is None:
        raise StrakelError("xschem is not on PATH")
    home = Path(os.environ.get("HOME") or root / "build")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    folder = root / "build" / "schematic"
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{cell}.spice"
    if output.exists():
        output.unlink()
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(xschemrc(kit)),
        "--tcl", "set lvs_netlist 1; set top_subckt 1; set undo_type memory",
        "-o", str(folder), "-N", output.name, str(source),
    ]
    environment = dict(os.environ, HOME=str(home))
    try:
        result = subprocess.run(
            command, cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True,
            timeout=XSCHEM_TIMEOUT, env=environment,
        )
    except subprocess.TimeoutExpired:
        raise StrakelError(f"xschem did not netlist {source} within {XSCHEM_TIMEOUT} s") from None
    (root / "build" / "run").mkdir(parents=True, exist_ok=True)
    (root / "build" / "run" / f"{cell}.xschem.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StrakelError(f"xschem failed on {source} with exit {result.returncode}")
    if not output.is_file():
        raise StrakelError(f"xschem wrote no netlist for {source}")
    text = output.read_text()
    if not re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s", text, re.M | re.I):
        output.unlink()
        raise StrakelError(f"xschem netlist of {source} has no .subckt {cell}")
    if not re.search(r"^M\S+\s", text, re.M):
        output.unlink()
        raise StrakelError(f"xschem netlist of {source} has no transistor")
    missing = re.search(r"^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING", text, re.M)
    if missing:
        output.unlink()
        raise StrakelError(f"xschem netlist of {source}: symbol {missing.group(2)} of {missing.group(1)} is missing")
    return output
