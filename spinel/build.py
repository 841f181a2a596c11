# ======================================================================
# build.py   draw every sweep cell into build/
# ======================================================================

import argparse
import sys
from pathlib import Path

from spinel import sweep
from spinel.blocks.charge_pump import buffer, core, netlist, parts, sizing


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
        block = netlist.build(table)
        block.write_spice(out / "spice" / "charge_pump.spice")
        for part in (netlist.core(table), netlist.buffer(table)):
            part.cell.write_spice(out / "spice" / f"{part.name}.spice")
        print(f"sized the charge pump into {out}/charge_pump/sizing.json and wrote {out}/spice/charge_pump.spice, "
              f"cp_core.spice and cp_buffer.spice")

        # the drawn sub-cells, signed off in the configurations of the block's parts
        for layout in (core.draw(table), buffer.draw(table)):
            layout.write_gds(out / "gds" / f"{layout.name}.gds")
            layout.write_declaration(out / "geometry" / f"{layout.name}.json")
            print(f"drew {layout.name} into {out}/gds and {out}/geometry")

        # the block's benches for the configurations of its parts
        for folder in parts.write(block.netlist(), out):
            print(f"wrote {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
