# ======================================================================
# lines.py   a primitive's device line read back as totals
# ======================================================================

import re


def totals(line):
    """The sizes of a device line over all its fingers. Lines are written as
    nf = 1 over m unit fingers, with mult equal to m for the mismatch area."""
    values = {key: float(value) for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", line)}
    fingers = values.pop("m")
    assert values.pop("mult") == fingers and values["nf"] == 1
    for key in ("w", "ad", "as", "pd", "ps"):
        values[key] *= fingers
    values["nf"] = fingers
    return values
