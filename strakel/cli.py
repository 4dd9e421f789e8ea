import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from strakel import layout, schematic, site, template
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
