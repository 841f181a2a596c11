# ======================================================================
# parts.py   block benches with one sub-cell left to signoff
# ======================================================================

import os
import re
from pathlib import Path

# each sub-cell with the block's benches that judge it
PARTS = {
    "cp_core":   ("tran", "tran_ideal", "skew"),
    "cp_buffer": ("buffer", "buffer_step"),
}
CONFIGS = {"cp_core": "charge_pump_core", "cp_buffer": "charge_pump_buffer"}


def without(netlist, name):
    """The netlist with the definition of subcircuit name taken out, so that
    signoff supplies that cell from its extracted layout."""
    pattern = re.compile(rf"^\.subckt {re.escape(name)} .*?^\.ends\b[^\n]*\n+", re.MULTILINE | re.DOTALL)
    found = pattern.findall(netlist)
    if len(found) != 1:
        raise ValueError(f"name: the netlist defines subcircuit {name} {len(found)} times, not once")
    if not re.search(rf"^X\S+ .* {re.escape(name)}$", netlist, re.MULTILINE):
        raise ValueError(f"name: no instance of {name} is left in the netlist")
    return pattern.sub("", netlist)


def with_include(deck, path):
    """The deck with an include of path (from the project's root) after its title line."""
    lines = deck.split("\n")
    title = lines[0].strip()
    if not title or title.startswith(("*", ".", "+")):
        raise ValueError(f"deck: the first line {lines[0]!r} is no title line")
    if any(re.match(r"\s*\.include\b", line, re.IGNORECASE) for line in lines):
        raise ValueError("deck: it includes a file of its own already")
    return "\n".join([lines[0], f".include $ROOT/{path}"] + lines[1:])


def write(block_netlist, out="build", benches="benches/charge_pump", root="."):
    """For each sub-cell: the block's netlist without it and its benches with that
    netlist included, in out/spice and out/benches/CONFIG; the include is named
    from root, the project's root in every signoff run."""
    out, benches = Path(out), Path(benches)
    written = []
    for part, names in PARTS.items():
        schematic = out / "spice" / f"charge_pump_without_{part}.spice"
        schematic.parent.mkdir(parents=True, exist_ok=True)
        schematic.write_text(without(block_netlist, part))
        folder = out / "benches" / CONFIGS[part]
        folder.mkdir(parents=True, exist_ok=True)
        for name in names:
            deck = (benches / f"{name}.sp").read_text()
            (folder / f"{name}.sp").write_text(with_include(deck, Path(os.path.relpath(schematic, root)).as_posix()))
        written.append(folder)
    return written
