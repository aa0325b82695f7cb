"""relatchgen characteriser command"""

import argparse
import pathlib
import sys

from . import characterise, library, spice, verilog
from .library import PREFIX, ROOT


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m char", description="Characterise relatchgen cells.")
    parser.add_argument("--build", default=str(ROOT / "build"), help="build folder (default: build)")
    commands = parser.add_subparsers(dest="command", required=True)
    lib = commands.add_parser("lib", help="write build/lib/*.lib at the Liberty corners")
    lib.add_argument("--cells", nargs="*", help="cells to characterise (default: every drawn cell)")
    lib.add_argument("--corners", nargs="*", default=list(library.LIBERTY_CORNERS))
    lib.add_argument("--jobs", type=int, help="ngspice runs at once (default: the usable cores)")
    commands.add_parser("verilog", help="write build/verilog/*.v from the typical Liberty")
    commands.add_parser("cells", help="print the drawn cells that the characteriser measures")
    sequential = commands.add_parser("sequential", help="measure one sequential cell at one corner (run by lib)")
    sequential.add_argument("cell")
    sequential.add_argument("corner")
    options = parser.parse_args(arguments)
    build = pathlib.Path(options.build)

    try:
        if options.command == "lib":
            cells = options.cells or library.characterised_cells(library.read_catalogue())
            characterise.build_liberty(cells, build, options.corners, options.jobs)
        elif options.command == "sequential":
            characterise.measure_sequential(options.cell, options.corner, build)
        elif options.command == "cells":
            print("\n".join(library.characterised_cells(library.read_catalogue())))
        else:
            corner = library.read_corners()["tt"]
            source = build / "lib" / f"{PREFIX}{library.liberty_name(corner)}.lib"
            verilog.write_all(source, build / "verilog")
    except (characterise.RunError, library.LibraryError, verilog.VerilogError, spice.SpiceError, ValueError) as error:
        print(f"char: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
