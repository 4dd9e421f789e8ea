import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from strakel import characterise, compare, grid, layout, picture, pins, schematic, simulate, site, template
from strakel.errors import StrakelError

CHECKS = "drc,abutment,lvs,pex,lef,original"
CONFIGURATION = "signoff/strakel.toml"


def project_root():
    return Path.cwd()


def command_template(arguments):
    output = Path(arguments.output)
    template.write(output, arguments.kit)
    print(f"wrote {output}")
    return 0


def selected_cells(names, root):
    known = layout.known_cells(root)
    if names == ["all"]:
        if not known:
            raise StrakelError("no cells under cells/")
        return known
    unknown = [name for name in names if name not in known]
    if unknown:
        raise StrakelError(f"unknown cell {', '.join(unknown)}; known cells: {', '.join(known)}")
    return names


def command_build(arguments):
    root = project_root()
    if arguments.kit != template.KIT:
        template.kit_root(arguments.kit)
    cells = selected_cells(arguments.cells, root)
    data = template.load(root / "tech" / "template.toml")
    site.write(root, data)
    for cell in cells:
        result = layout.build(cell, root, arguments.kit)
        netlist = schematic.netlist(cell, root, arguments.kit)
        print(f"{cell}: {result['gds'].relative_to(root)} {result['lef'].relative_to(root)} {netlist.relative_to(root)}")
    return 0


def command_check(arguments):
    root = project_root()
    selected_cells(arguments.cells, root)
    if shutil.which("signoff") is None:
        raise StrakelError("signoff is not on PATH")
    command = ["signoff", "run", CONFIGURATION, "--only", CHECKS]
    return subprocess.run(command, cwd=root).returncode


def command_sim(arguments):
    root = project_root()
    simulate.block(arguments.block)
    folder = root / "build" / "sim" / arguments.block
    rows, result = simulate.table(arguments.block, arguments.a, arguments.b, root, folder)
    width = simulate.block(arguments.block)["width"]

    def bits(values):
        return "".join("x" if value is None else str(value) for value in values)

    print(f"bits {width} to 1")
    print(f"A {arguments.a}")
    print(f"B {arguments.b}")
    for name in ("LT", "Equal", "EQ"):
        print(f"{name} {bits(rows[name])}")
    print(f"lt {bits([result['lt']])} eq {bits([result['eq']])}")
    return 0


def command_pins(arguments):
    root = project_root()
    if arguments.lef and arguments.cells != ["all"]:
        cells = arguments.cells
    else:
        cells = selected_cells(arguments.cells, root)
    site_lef = root / "lef" / "DoubleSite.lef"
    short, total = 0, 0
    for cell in cells:
        lef = Path(arguments.lef) if arguments.lef else root / "lef" / f"{cell}.lef"
        result = pins.measure(cell, lef, site_lef, root / "build" / "pins" / cell, arguments.timeout)
        shown = lef.resolve().relative_to(root.resolve()) if lef.resolve().is_relative_to(root.resolve()) else lef
        print(f"{cell} ({shown})")
        print(f"{'pin':8} {'least':>5} {'offset':>6}  {'flip':4} {'placements':>10}")
        for name, worst in result.items():
            print(f"{name:8} {worst['points']:>5} {worst['offset']:>6}  {worst['orient']:4} {worst['placements']:>10}")
        print()
        short += len(pins.failing(result))
        total += len(result)
    print(f"{short} of {total} pins with fewer than {pins.LEAST_POINTS} access points")
    return 1 if short else 0


def command_grid(arguments):
    root = project_root()
    cells = layout.known_cells(root)
    if not cells:
        raise StrakelError("no cells under cells/")
    folder = root / arguments.folder
    lefs = {name: folder / f"{name}.lef" for name in ["DoubleSite", *cells]}
    for given in arguments.lef:
        name, separator, path = given.partition("=")
        if not separator or not path or name not in lefs:
            raise StrakelError(f"--lef {given!r} is not CELL=PATH for DoubleSite or one of {', '.join(cells)}")
        lefs[name] = root / path
    pdn = root / arguments.pdn if arguments.pdn else grid.platform_pdn()
    lines, faults, seconds = grid.check(cells, lefs, pdn, root / "build" / "grid")
    for line in lines:
        print(line)
    print(f"openroad wall time {seconds:.1f} s")
    return 1 if faults else 0


def command_picture(arguments):
    root = project_root()
    for cell in selected_cells(arguments.cells, root):
        output = picture.render(root / "build" / "gds" / f"{cell}.gds", cell, root / "doc" / "cells" / f"{cell}.png")
        print(f"{cell}: {output.relative_to(root)}")
    return 0


def command_char(arguments):
    root = project_root()
    described = sorted(path.parent.name for path in (root / "cells").glob("*/char.toml"))
    cells = selected_cells(arguments.cells, root) if arguments.cells else described
    corner_names = [name for name in arguments.corner.split(",") if name]
    written, transients, seconds = characterise.characterise(root, cells, corner_names, template.kit_root(arguments.kit))
    for path in written:
        print(f"wrote {path.relative_to(root)}")
    counts = ", ".join(f"{name} {count}" for name, count in transients.items())
    print(f"strakel char: {len(cells)} cells, transients {counts}, wall time {seconds:.0f} s")
    return 0


def command_compare(arguments):
    corners = compare.corners(arguments.corner)
    table = compare.rows(
        arguments.cells, corners, arguments.kit, arguments.library, arguments.kit_only, arguments.candidates
    )
    print(compare.render(table))
    return 0


def parser():
    top = argparse.ArgumentParser(prog="strakel", description="dynamic comparator cells for IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True)

    make_template = commands.add_parser("template", help="read the kit's LEF and GDS into tech/template.toml")
    make_template.add_argument("--kit", default=template.KIT)
    make_template.add_argument("--output", default="tech/template.toml")
    make_template.set_defaults(handler=command_template)

    build = commands.add_parser("build", help="draw cells in Magic and netlist their schematics")
    build.add_argument("cells", nargs="+", metavar="CELL", help="cell names, or all")
    build.add_argument("--kit", default=template.KIT)
    build.set_defaults(handler=command_build)

    check = commands.add_parser("check", help="run signoff's drawn checks")
    check.add_argument("cells", nargs="+", metavar="CELL", help="all, or cell names")
    check.set_defaults(handler=command_check)

    access = commands.add_parser("pins", help="run OpenROAD's pin access search on each cell at every placement")
    access.add_argument("cells", nargs="+", metavar="CELL", help="all, or cell names")
    access.add_argument("--lef", default=None, metavar="PATH", help="LEF holding the cells (default lef/CELL.lef)")
    access.add_argument("--timeout", type=float, default=pins.TIMEOUT, metavar="SECONDS",
                        help=f"time-out of each OpenROAD run (default {pins.TIMEOUT})")
    access.set_defaults(handler=command_pins)

    rail_grid = commands.add_parser("grid", help="run the platform's power grid over placed cells and compare "
                                                 "its via stacks with their Metal2 and Metal3")
    rail_grid.add_argument("--folder", default="lef", help="folder of the LEF views and DoubleSite.lef (default lef)")
    rail_grid.add_argument("--lef", action="append", default=[], metavar="CELL=PATH",
                           help="take one cell's LEF from PATH instead of the folder")
    rail_grid.add_argument("--pdn", default=None, help="power grid script (default the platform's pdn.tcl)")
    rail_grid.set_defaults(handler=command_grid)

    image = commands.add_parser("picture", help="draw the built layout into doc/cells/CELL.png with KLayout")
    image.add_argument("cells", nargs="+", metavar="CELL", help="all, or cell names")
    image.set_defaults(handler=command_picture)

    char = commands.add_parser("char", help="characterise cells in ngspice into build/lib and build/verilog")
    char.add_argument("cells", nargs="*", metavar="CELL", help="cell names, or all (default: every cell with a char.toml)")
    char.add_argument("--corner", default="typ,slow", help="corners, comma separated (default typ,slow)")
    char.add_argument("--kit", default=template.KIT)
    char.set_defaults(handler=command_char)

    comparison = commands.add_parser("compare", help="compare each cell with its kit equivalent in Liberty")
    comparison.add_argument("cells", nargs="*", metavar="CELL", help="cell names (default all four of the first wave)")
    comparison.add_argument("--corner", default="typ,slow", help="comma-separated corners (default typ,slow)")
    comparison.add_argument("--kit", default=None, help="folder of the kit Liberty (default the PDK's)")
    comparison.add_argument("--library", default="lib", help="folder of our Liberty, CORNER/CELL.lib (default lib)")
    comparison.add_argument("--kit-only", action="store_true", help="read only the kit, print our rows as pending")
    comparison.add_argument("--candidates", action="store_true", help="print every kit equivalent considered")
    comparison.set_defaults(handler=command_compare)

    sim = commands.add_parser("sim", help="simulate a block in Icarus and print the Table I rows")
    sim.add_argument("block", metavar="BLOCK", help="cmp8")
    sim.add_argument("--a", required=True, metavar="BITS", help="operand A, most significant bit first")
    sim.add_argument("--b", required=True, metavar="BITS", help="operand B, most significant bit first")
    sim.set_defaults(handler=command_sim)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except StrakelError as error:
        print(f"strakel: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
