# ======================================================================
# kit_rules.py   rule values read from the kit's own rule files
# ======================================================================

import os
import re
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_DECK = PDK_ROOT / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
MAGIC_TECH = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.tech"


def klayout_rules(path=KLAYOUT_DECK):
    """rule name -> set of values (um) from the deck's output messages."""
    found = {}
    pattern = re.compile(r'output\("([^"]+)",\s*"[^"]*:\s*([0-9.]+)\s*um')
    for name, value in pattern.findall(path.read_text()):
        found.setdefault(name, set()).add(round(float(value), 4))
    return found


def magic_rules(path=MAGIC_TECH):
    """rule name -> set of values (um) from the drc section's rule lines."""
    text = path.read_text()
    start = text.index("\ndrc\n")
    end = text.index("\nend", start + 5)
    body = text[start:end].replace("\\\n", " ")
    found = {}
    pattern = re.compile(r'\s(\d+)\s+(?:[a-z_]+\s+)*"([^"]*)\(([^)]+)\)"')
    for line in body.splitlines():
        match = pattern.search(line)
        if not match or "%d" not in match.group(2):
            continue
        value = round(int(match.group(1)) / 1000, 4)
        for name in match.group(3).split(","):
            name = name.strip().replace("diff/tap", "difftap")
            found.setdefault(name, set()).add(value)
    return found


def magic_output_grow(layer, path=MAGIC_TECH):
    """The first grow (um) of a layer in Magic's GDS output rules."""
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0] == "layer" and words[1] == layer:
            for following in lines[index + 1:index + 4]:
                parts = following.split()
                if parts and parts[0] == "grow":
                    return round(int(parts[1]) / 1000, 4)
    raise KeyError(f"no output rule for layer {layer} in {path}")
