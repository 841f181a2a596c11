# ======================================================================
# build.py   draw every sweep cell into build/
# ======================================================================

import argparse
import sys
from pathlib import Path

from spinel import sweep
from spinel.blocks.charge_pump import netlist, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spinel.build")
    parser.add_argument("--out", default="build", help="output folder (default build)")
    parser.add_argument("cells", nargs="*", help="sweep cells to draw (default all)")
    args = parser.parse_args(argv)

    builders = dict(sweep.entries())
    unknown = [name for name in args.cells if name not in builders]
    if unknown:
        parser.error(f"unknown sweep cell: {', '.join(unknown)}")
    out = Path(args.out)
    for name in args.cells or builders:
        cell = builders[name]()
        cell.write_gds(out / "gds" / f"{name}.gds")
        cell.write_spice(out / "spice" / f"{name}.spice")
        cell.write_declaration(out / "geometry" / f"{name}.json")
    print(f"drew {len(args.cells or builders)} cells into {out}/gds, {out}/spice and {out}/geometry")

    # the charge pump's schematic, from its sizing table
    if not args.cells:
        table = sizing.write_table(out / "charge_pump" / "sizing.json")
        netlist.build(table).write_spice(out / "spice" / "charge_pump.spice")
        print(f"sized the charge pump into {out}/charge_pump/sizing.json and wrote {out}/spice/charge_pump.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
