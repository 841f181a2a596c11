# ======================================================================
# hand.py   hand figures beside the library benches at tt
# ======================================================================

import argparse
import os
import re
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE = PDK_ROOT / "sky130A/libs.tech/ngspice"

# the charge pump's loop capacitor: four 15.65 um units on OUT
PUMP_UNITS = 4
PUMP_SIDE = 15.65
# the 1:4 mirrors: 8 output fingers over 2 reference fingers of one size, 10 uA in
MIRROR_FINGERS = (8, 2)
MIRROR_IN_UA = 10.0
# the charge pump's arrays: cell, output device, reference device, bench prefix
ARRAYS = (("cp_array_p", "PS", "PR", "p"), ("cp_array_n", "NS", "NF", "n"))
SPICE = Path("build/spice")

# the bench's reference must equal the hand figure; the measured net carries the
# wiring too, which stays well under the 2.4% of the perimeter term
REFERENCE_TOLERANCE_PCT = 0.1
MEASURED_TOLERANCE_PCT = 2.0
RATIO_TOLERANCE_PCT = 1.0
# the bench prints the finger ratio that it assumes to six digits
FINGER_TOLERANCE_PCT = 0.001

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class HandError(Exception):
    """A file or figure that the comparison needs is missing or unreadable."""


# ----------------------------------------------------------------------
# The kit's parameters at tt
# ----------------------------------------------------------------------

def kit_parameter(path, name):
    """A .param value of the kit's model files, in SI units."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no such kit file")
    match = re.search(rf"^\+\s*{re.escape(name)}\s*=\s*({NUMBER})([unpf]?)\b", path.read_text(), re.M)
    if not match:
        raise HandError(f"{path}: no parameter {name}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def typical_mim(root=NGSPICE):
    """camimc (F/um2), cpmimc (F/um), m3_dw and tol_m3 (um) at the typical cap corner."""
    root = Path(root)
    return {
        "camimc": kit_parameter(root / "r+c/res_typical__cap_typical__lin.spice", "camimc"),
        "cpmimc": kit_parameter(root / "r+c/res_typical__cap_typical__lin.spice", "cpmimc"),
        "m3_dw": kit_parameter(root / "sky130_fd_pr__model__r+c.model.spice", "m3_dw") * 1e6,
        "tol_m3": kit_parameter(root / "r+c/res_typical__cap_typical.spice", "tol_m3") * 1e6,
    }


def mim_by_hand(units, side, kit):
    """(area term, perimeter term) in fF of square units of one side."""
    drawn = side + kit["m3_dw"] + kit["tol_m3"]
    area = units * kit["camimc"] * drawn * drawn * 1e15
    perimeter = units * kit["cpmimc"] * 2 * (drawn + drawn) * 1e15
    return area, perimeter


# ----------------------------------------------------------------------
# Finger counts of the drawn cells
# ----------------------------------------------------------------------

def device_size(path, label):
    """(fingers, w, l) of the device X<label> of a cell's netlist."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no such netlist")
    lines = re.findall(rf"^X{re.escape(label)}\s.*$", path.read_text(), re.M)
    if len(lines) != 1:
        raise HandError(f"{path}: {len(lines)} devices X{label}, not one")
    values = dict(re.findall(r"(\w+)=(\S+)", lines[0]))
    try:
        return int(values.get("m", 1)) * int(values.get("nf", 1)), float(values["w"]), float(values["l"])
    except (KeyError, ValueError):
        raise HandError(f"{path}: X{label} has no readable w, l, nf and m") from None


def array_fingers(path, output, reference):
    """(output fingers, reference fingers) of two devices of one size."""
    output_fingers, *output_size = device_size(path, output)
    reference_fingers, *reference_size = device_size(path, reference)
    if output_size != reference_size:
        raise HandError(f"{path}: X{output} and X{reference} differ in w or l, so their ratio is not their fingers'")
    return output_fingers, reference_fingers


# ----------------------------------------------------------------------
# The bench's figures
# ----------------------------------------------------------------------

def bench_figures(path):
    """name -> value of every "name = number" line of a bench's run log."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no such run log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1).lower()] = match.group(2)
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise HandError(f"{path}: no figure {name}")
    try:
        return float(figures[name])
    except ValueError:
        raise HandError(f"{path}: {name} reads {figures[name]!r}, not a number") from None


def off_pct(value, expected):
    return abs(value / expected - 1) * 100


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def compare(run, kit=None, spice=SPICE):
    """(lines, passed) for the tt runs of the mim, mirror and array benches under
    run, the arrays against the cells' netlists in spice."""
    run, spice = Path(run), Path(spice)
    kit = kit or typical_mim()
    mim_log = run / "mim" / "tt" / "run.log"
    mirror_log = run / "mirror" / "tt" / "run.log"
    array_log = run / "array" / "tt" / "run.log"
    mim = bench_figures(mim_log)
    mirror = bench_figures(mirror_log)
    array = bench_figures(array_log)
    lines, passed = [], True

    def judge(name, value, expected, tolerance, unit=""):
        nonlocal passed
        off = off_pct(value, expected)
        ok = off <= tolerance
        passed = passed and ok
        unit = f" {unit}" if unit else ""
        lines.append(f"{name}: bench {value:.3f}{unit}, hand {expected:.3f}{unit}, "
                     f"{off:.3f}% apart (at most {tolerance}%) {'PASS' if ok else 'FAIL'}")

    area, perimeter = mim_by_hand(PUMP_UNITS, PUMP_SIDE, kit)
    lines.append(f"pump OUT, hand calculation: {area:.1f} fF of area and {perimeter:.2f} fF of perimeter, "
                 f"{area + perimeter:.1f} fF")
    judge("pump OUT reference", figure(mim, "pump_out_ref_ff", mim_log), area + perimeter,
          REFERENCE_TOLERANCE_PCT, "fF")
    judge("pump OUT extracted", figure(mim, "pump_out_ff", mim_log), area + perimeter,
          MEASURED_TOLERANCE_PCT, "fF")

    output, reference = MIRROR_FINGERS
    expected = MIRROR_IN_UA * output / reference
    lines.append(f"1:4 mirror, hand calculation: {output} / {reference} fingers x {MIRROR_IN_UA:g} uA = {expected:g} uA")
    for device in ("nfet", "pfet"):
        judge(f"{device} mirror output", figure(mirror, f"{device}_out_ua", mirror_log), expected,
              RATIO_TOLERANCE_PCT, "uA")

    # every finger of an array has one W, L and gate, and carries the pump's
    # finger current, so the ratio is the ratio of finger counts
    for cell, output, reference, prefix in ARRAYS:
        output_fingers, reference_fingers = array_fingers(spice / f"{cell}.spice", output, reference)
        expected = output_fingers / reference_fingers
        lines.append(f"{cell}, hand calculation: {output} {output_fingers} / {reference} {reference_fingers} "
                     f"fingers = {expected:g}")
        judge(f"{cell} finger ratio of the bench", figure(array, f"{prefix}_finger_ratio", array_log), expected,
              FINGER_TOLERANCE_PCT)
        judge(f"{cell} ratio", figure(array, f"{prefix}_ratio", array_log), expected, RATIO_TOLERANCE_PCT)
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spinel.checks.hand")
    parser.add_argument("run", help="a signoff run's spec folder, such as build/signoff/primitives/spec")
    parser.add_argument("--spice", default=str(SPICE), help="the drawn cells' netlists (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        lines, passed = compare(args.run, spice=args.spice)
    except HandError as error:
        print(f"hand: error: {error}")
        return 2
    for line in lines:
        print(f"hand: {line}")
    print(f"hand: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
