# ======================================================================
# geometry.py   finger counts, centroids and rings read from a GDS
# ======================================================================

import argparse
import json
import sys
from collections import Counter
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from spinel import tech
from spinel.checks import rings
from spinel.checks.rings import Nets, RingError, inside_point, load, region

MODELS = {device.model: name for name, device in tech.DEVICES.items()}
MARKERS = ("lvtn", "hvtp")


class GeometryError(Exception):
    """The cell cannot be judged: unreadable GDS or declaration."""


# ----------------------------------------------------------------------
# Declaration
# ----------------------------------------------------------------------

def _text(where, record, key):
    value = record.get(key) if isinstance(record, dict) else None
    if not isinstance(value, str) or not value:
        raise GeometryError(f"{where}: {key} is not a name")
    return value


def _length(where, record, key):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise GeometryError(f"{where}: {key} is not a positive length")
    return float(value)


def _count(where, record, key):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise GeometryError(f"{where}: {key} is not a positive count")
    return value


def _names_list(value):
    return isinstance(value, list) and all(isinstance(name, str) for name in value)


def read_declaration(path):
    """The declaration of a cell, checked for every field the check reads."""
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no such declaration")
    try:
        record = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise GeometryError(f"{path}: unreadable declaration ({error})") from None
    if not isinstance(record, dict):
        raise GeometryError(f"{path}: a declaration is a JSON object")
    for key in ("devices", "groups", "dummies", "rings", "capacitors"):
        if not isinstance(record.get(key), list):
            raise GeometryError(f"{path}: {key} is not a list")
    cell = _text(path, record, "cell")

    devices = {}
    for device in record["devices"]:
        name = _text(f"{path}: device", device, "name")
        where = f"{path}: device {name}"
        if name in devices:
            raise GeometryError(f"{where} is declared twice")
        model = _text(where, device, "model")
        if model not in MODELS:
            raise GeometryError(f"{where}: unknown model {model}")
        if not isinstance(device.get("dummy"), bool):
            raise GeometryError(f"{where}: dummy is not true or false")
        devices[name] = {
            "name": name, "model": model, "dummy": device["dummy"],
            "drain": _text(where, device, "drain"), "gate": _text(where, device, "gate"),
            "source": _text(where, device, "source"),
            "w": _length(where, device, "w"), "l": _length(where, device, "l"), "nf": _count(where, device, "nf"),
        }

    # fingers are told apart by model, gate and the two diffusion nets
    seen = {}
    for device in devices.values():
        key = (device["model"], device["gate"], frozenset((device["drain"], device["source"])))
        if key in seen:
            raise GeometryError(f"{path}: devices {seen[key]} and {device['name']} have the same nets, "
                                f"so their fingers cannot be told apart")
        seen[key] = device["name"]

    groups = []
    for group in record["groups"]:
        if not _names_list(group) or len(group) < 2:
            raise GeometryError(f"{path}: matched group {group!r} does not list two devices or more")
        unknown = [name for name in group if name not in devices]
        if unknown:
            raise GeometryError(f"{path}: matched group {group} names undeclared devices {unknown}")
        groups.append(list(group))
    dummies = sorted(name for name, device in devices.items() if device["dummy"])
    if not _names_list(record["dummies"]) or sorted(record["dummies"]) != dummies:
        raise GeometryError(f"{path}: dummies {record['dummies']} disagree with the devices marked dummy {dummies}")

    ring_list = []
    for ring in record["rings"]:
        name = _text(f"{path}: ring", ring, "name")
        kind = _text(f"{path}: ring {name}", ring, "kind")
        if kind not in rings.KINDS:
            raise GeometryError(f"{path}: ring {name}: kind {kind} is not substrate or nwell")
        guards = ring.get("guards")
        if not _names_list(guards) or any(guard not in devices for guard in guards):
            raise GeometryError(f"{path}: ring {name}: guards {guards!r} are not declared devices")
        ring_list.append({"name": name, "kind": kind, "net": _text(f"{path}: ring {name}", ring, "net"),
                          "guards": list(guards)})
    if len({ring["name"] for ring in ring_list}) != len(ring_list):
        raise GeometryError(f"{path}: two rings share a name")

    units = []
    for unit in record["capacitors"]:
        name = _text(f"{path}: capacitor", unit, "name")
        where = f"{path}: capacitor {name}"
        units.append({"name": name, "top": _text(where, unit, "top"), "bottom": _text(where, unit, "bottom"),
                      "w": _length(where, unit, "w"), "l": _length(where, unit, "l")})
    if len({unit["name"] for unit in units}) != len(units):
        raise GeometryError(f"{path}: two capacitors share a name")
    return {"cell": cell, "devices": devices, "groups": groups, "rings": ring_list, "capacitors": units}


# ----------------------------------------------------------------------
# MIM units: one capm rectangle of w x l (w along x) for each declared unit
# ----------------------------------------------------------------------

def _size_text(size, dbu):
    return f"{size[0] * dbu:.3f} x {size[1] * dbu:.3f} um"


def judge_units(layout, top, units):
    """(line, passed) for the MIM units: the capm rectangles drawn against those
    declared; None where a cell declares no unit and draws no capm."""
    dbu = layout.dbu
    declared = Counter((round(unit["w"] / dbu), round(unit["l"] / dbu)) for unit in units)
    drawn = Counter()
    for polygon in region(layout, top, "capm").each():
        if not polygon.is_box():
            box = polygon.bbox()
            return f"capm at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) is not a rectangle", False
        box = polygon.bbox()
        drawn[box.width(), box.height()] += 1
    if not drawn and not declared:
        return None
    if drawn == declared:
        sizes = ", ".join(f"{count} of {_size_text(size, dbu)}" for size, count in sorted(declared.items()))
        return f"capm: {sizes}, as declared", True
    missing = declared - drawn
    extra = drawn - declared
    parts = [f"{count} declared unit{'s' if count > 1 else ''} of {_size_text(size, dbu)} not drawn"
             for size, count in sorted(missing.items())]
    parts += [f"{count} drawn unit{'s' if count > 1 else ''} of {_size_text(size, dbu)} not declared"
              for size, count in sorted(extra.items())]
    return f"capm: {'; '.join(parts)}", False


# ----------------------------------------------------------------------
# Fingers: poly over diffusion, with the nets of the gate and both sides
# ----------------------------------------------------------------------

class Finger:
    def __init__(self, gate, kind, why, gate_names, sides, width, length, diffusion):
        box = gate.bbox()
        self.twice_x = box.left + box.right
        self.twice_y = box.bottom + box.top
        self.kind = kind
        self.why = why
        self.gate_names = gate_names
        self.sides = sides
        self.width = width
        self.length = length
        self.diffusion = diffusion

    def where(self, dbu):
        return f"({self.twice_x * dbu / 2:.4f}, {self.twice_y * dbu / 2:.4f})"

    def fits(self, device):
        if self.kind != MODELS[device["model"]] or device["gate"] not in self.gate_names or len(self.sides) != 2:
            return False
        first, second = self.sides
        return ((device["drain"] in first and device["source"] in second)
                or (device["drain"] in second and device["source"] in first))


def _kind(gate, layers):
    """The kit device a gate is, from the implant and threshold markers over it."""
    covered = {name: (gate - layers[name]).is_empty() for name in ("nsdm", "psdm") + MARKERS}
    touched = {name: not (gate & layers[name]).is_empty() for name in ("nsdm", "psdm") + MARKERS}
    if covered["nsdm"] and not touched["psdm"]:
        polarity = "n"
    elif covered["psdm"] and not touched["nsdm"]:
        polarity = "p"
    else:
        return None, "not under exactly one of nsdm and psdm"
    partial = [name for name in MARKERS if touched[name] and not covered[name]]
    if partial:
        return None, f"partly under {', '.join(partial)}"
    markers = tuple(name for name in MARKERS if covered[name])
    for name, device in tech.DEVICES.items():
        if device.polarity == polarity and device.markers == markers:
            return name, ""
    return None, f"a {polarity} gate under {', '.join(markers)}, which is no kit device"


def _names(names):
    return "|".join(sorted(names)) if names else "unlabelled"


def fingers(layout, top, nets):
    """Every gate of the cell as a Finger."""
    layers = {name: region(layout, top, name) for name in ("diff", "poly", "nsdm", "psdm") + MARKERS}
    diffusion = layers["diff"]
    gates = (diffusion & layers["poly"]).merged()
    sides_all = (diffusion - layers["poly"]).merged()
    found = []
    for gate in gates.each():
        single = kdb.Region(gate)
        kind, why = _kind(single, layers)
        sides = sides_all.interacting(single)
        shared = (single.edges() & sides.edges()).length()
        width = Fraction(shared, 2)
        length = Fraction(single.area()) / width if width else Fraction(0)
        gate_names = nets.names(nets.probe("poly", inside_point(gate)))
        side_names = [frozenset(nets.names(nets.probe("sd", inside_point(side)))) for side in sides.each()]
        found.append(Finger(gate, kind, why, gate_names, side_names, width, length, diffusion.interacting(single)))
    found.sort(key=lambda finger: (finger.twice_y, finger.twice_x))
    return found


# ----------------------------------------------------------------------
# Rings: closed tap polygons matched to the declared rings
# ----------------------------------------------------------------------

def _hole(polygon):
    return kdb.Polygon(list(polygon.each_point_hole(0)))


def _judge_ring(layout, top, nets, ring, candidate, guarded):
    """(failures, passes) of one declared ring on one closed tap polygon."""
    band = kdb.Region(candidate)
    hole = kdb.Region(_hole(candidate))
    failures, passes = [], []

    def record(ok, line):
        (passes if ok else failures).append(line)

    names = nets.names(nets.probe("tap", inside_point(candidate)))
    if ring["net"] in names:
        passes.append(f"connected to {ring['net']}")
    else:
        failures.append(f"not connected to {ring['net']} (its tap is on {_names(names)})")
    record(*rings.implant(layout, top, band, ring["kind"]))
    for layer in ("li1", "met1"):
        record(*rings.closure(layout, top, band, layer))
    if ring["kind"] == "nwell":
        record(*rings.nwell_enclosure(layout, top, band))
    outside = [name for name, drawn in guarded.items() if drawn is None or not (drawn - hole).is_empty()]
    if outside:
        failures.append(f"diffusion of {', '.join(outside)} not in its hole")
    else:
        passes.append(f"holds the diffusion of {len(guarded)} guarded devices")
    return failures, passes


def match_rings(layout, top, nets, declared, assigned):
    """One line and a pass flag per declared ring; each takes the closed tap polygon
    that fails it least, the smallest hole breaking ties."""
    tap = region(layout, top, "tap")
    polygons = list(tap.each())
    closed = [polygon for polygon in polygons if polygon.holes() == 1]
    taken = set()
    results = []
    for ring in declared:
        guarded = {}
        for name in ring["guards"]:
            parts = [finger.diffusion for finger in assigned.get(name, [])]
            guarded[name] = None if not parts else sum(parts, kdb.Region()).merged()
        title = f"ring {ring['name']} ({ring['kind']}, {ring['net']})"
        best = None
        for index, candidate in enumerate(closed):
            if index in taken:
                continue
            failures, passes = _judge_ring(layout, top, nets, ring, candidate, guarded)
            score = (len(failures), _hole(candidate).area())
            if best is None or score < best[0]:
                best = (score, index, failures, passes)
        if best is None:
            holes = sum(polygon.holes() for polygon in polygons)
            if any(polygon.holes() != 1 for polygon in polygons):
                results.append((f"{title}: ring open, no closed tap is left for it "
                                f"({len(polygons)} tap polygons, {holes} holes)", False))
            elif polygons:
                results.append((f"{title}: not found, every closed tap belongs to another ring", False))
            else:
                results.append((f"{title}: not found, no tap is drawn", False))
            continue
        _, index, failures, passes = best
        taken.add(index)
        if failures:
            results.append((f"{title}: {'; '.join(failures)}", False))
        else:
            results.append((f"{title}: closed, {', '.join(passes)}", True))
    return results


# ----------------------------------------------------------------------
# The check
# ----------------------------------------------------------------------

def _centroid(found):
    """Mean finger centre in dbu, exact."""
    count = 2 * len(found)
    return (Fraction(sum(finger.twice_x for finger in found), count),
            Fraction(sum(finger.twice_y for finger in found), count))


def nm_text(value):
    """An offset in nm, to 0.0001 nm, never printed as 0 unless it is 0."""
    text = f"{float(value):.4f}".rstrip("0").rstrip(".")
    return "below 0.0001" if text == "0" and value else text


def spread(centroids):
    """The worst offset among centroids, in x and in y, each with the two devices
    that set it: (dx, low, high, dy, low, high)."""
    result = []
    for axis in (0, 1):
        low = min(centroids, key=lambda name: centroids[name][axis])
        high = max(centroids, key=lambda name: centroids[name][axis])
        result += [centroids[high][axis] - centroids[low][axis], low, high]
    return tuple(result)


def check(gds, declaration):
    """(lines, passed, offsets) for one cell; offsets holds (group, dx nm, dy nm)."""
    declared = read_declaration(declaration)
    try:
        layout, top = load(gds)
    except RingError as error:
        raise GeometryError(str(error)) from None
    if top.name != declared["cell"]:
        raise GeometryError(f"{gds}: top cell {top.name}, but the declaration is of {declared['cell']}")
    dbu = layout.dbu
    nm = dbu * 1000
    devices = declared["devices"]
    lines, offsets = [], []
    passed = True

    def record(ok, line):
        nonlocal passed
        passed = passed and ok
        lines.append(line)

    if not devices and not declared["rings"] and not declared["capacitors"]:
        record(False, "declares no device, no ring and no MIM unit, so nothing is judged")
    units = judge_units(layout, top, declared["capacitors"])
    if units:
        line, ok = units
        record(ok, line)
    nets = Nets(layout, top)
    drawn = fingers(layout, top, nets)

    # every finger to the one device whose model and nets it has
    assigned = {name: [] for name in devices}
    for finger in drawn:
        fitting = [name for name, device in devices.items() if finger.fits(device)]
        nets_text = (f"gate {_names(finger.gate_names)}, diffusion "
                     f"{' and '.join(_names(side) for side in finger.sides) or 'none'}")
        if finger.kind is None:
            record(False, f"finger at {finger.where(dbu)}: {finger.why}, fits no device ({nets_text})")
        elif len(finger.sides) != 2:
            record(False, f"finger at {finger.where(dbu)}: {len(finger.sides)} diffusion sides, "
                          f"where a finger has two ({nets_text})")
        elif not fitting:
            record(False, f"finger at {finger.where(dbu)}: {finger.kind} with {nets_text} fits no device")
        elif len(fitting) > 1:
            record(False, f"finger at {finger.where(dbu)}: fits {len(fitting)} devices ({', '.join(fitting)})")
        else:
            assigned[fitting[0]].append(finger)

    # finger counts, finger sizes and centroids
    centroids = {}
    for name, device in devices.items():
        found = assigned[name]
        title = f"device {name} ({MODELS[device['model']]}{', dummy' if device['dummy'] else ''})"
        if not found:
            record(False, f"{title}: not found, no finger of its nf = {device['nf']} is drawn")
            continue
        centroids[name] = _centroid(found)
        x, y = (float(value) * dbu for value in centroids[name])
        width = Fraction(round(device["w"] / device["nf"] / dbu * 1000), 1000)
        length = Fraction(round(device["l"] / dbu * 1000), 1000)
        odd = [finger for finger in found if abs(finger.width - width) >= 1 or abs(finger.length - length) >= 1]
        if len(found) != device["nf"]:
            record(False, f"{title}: {len(found)} fingers drawn, but nf = {device['nf']} is declared")
        elif odd:
            finger = odd[0]
            record(False, f"{title}: finger at {finger.where(dbu)} is W {float(finger.width) * dbu:.3f} "
                          f"L {float(finger.length) * dbu:.3f} um, where each finger is declared "
                          f"W {float(width) * dbu:.3f} L {float(length) * dbu:.3f} um")
        else:
            record(True, f"{title}: {len(found)} fingers of W {float(width) * dbu:.3f} "
                         f"L {float(length) * dbu:.3f} um, centroid ({x:.4f}, {y:.4f})")

    # matched groups share one centroid
    for group in declared["groups"]:
        title = f"group {' '.join(group)}"
        if not drawn:
            record(False, f"{title}: not found, the layout holds no device")
            continue
        missing = [name for name in group if name not in centroids]
        if missing:
            record(False, f"{title}: not judged, {', '.join(missing)} not found")
            continue
        # every drawn coordinate is a whole number of dbu, so the centroids compare exactly
        dx, low_x, high_x, dy, low_y, high_y = spread({name: centroids[name] for name in group})
        offsets.append((title, float(dx * nm), float(dy * nm)))
        text = f"worst offset {nm_text(dx * nm)} nm in x and {nm_text(dy * nm)} nm in y"
        if dx == 0 and dy == 0:
            record(True, f"{title}: common-centroid, {text}")
        else:
            worst = (f"{low_x} against {high_x} in x" if dx >= dy else f"{low_y} against {high_y} in y")
            record(False, f"{title}: not common-centroid, {text} ({worst}), where the centroids "
                          f"must coincide")

    # rings
    for line, ok in match_rings(layout, top, nets, declared["rings"], assigned):
        record(ok, line)
    return lines, passed, offsets


def worst(results):
    """The largest x and y offsets over (cell, offsets) results: ((nm, cell, group), (nm, cell, group))."""
    found = [(dx, dy, cell, group) for cell, offsets in results for group, dx, dy in offsets]
    if not found:
        return None
    in_x = max(found, key=lambda item: item[0])
    in_y = max(found, key=lambda item: item[1])
    return (in_x[0], in_x[2], in_x[3]), (in_y[1], in_y[2], in_y[3])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spinel.checks.geometry")
    parser.add_argument("gds", nargs="?", help="a cell's GDS; its declaration is read from "
                                               "../geometry/CELL.json beside the GDS folder")
    parser.add_argument("--declaration", help="the declaration, where it is not beside the GDS")
    parser.add_argument("--sweep", metavar="FOLDER",
                        help="judge every sweep cell in FOLDER/gds with FOLDER/geometry")
    args = parser.parse_args(argv)
    if args.sweep:
        if args.gds or args.declaration:
            parser.error("--sweep takes no GDS and no --declaration")
        from spinel import sweep
        folder = Path(args.sweep)
        jobs = [(folder / "gds" / f"{name}.gds", folder / "geometry" / f"{name}.json") for name in sweep.names()]
    elif args.gds:
        gds = Path(args.gds)
        declaration = Path(args.declaration) if args.declaration else gds.parent.parent / "geometry" / f"{gds.stem}.json"
        jobs = [(gds, declaration)]
    else:
        parser.error("give a GDS, or --sweep FOLDER")

    status, judged = rings.report([(gds.stem, (gds, declaration)) for gds, declaration in jobs],
                                  check, GeometryError)
    passed_count = sum(passed for _, (_, passed, _) in judged)
    results = [(name, offsets) for name, (_, _, offsets) in judged]
    largest = worst(results)
    print(f"geometry: {passed_count} of {len(jobs)} cells pass")
    if largest:
        (dx, cell_x, group_x), (dy, cell_y, group_y) = largest
        print(f"geometry: worst centroid offset {nm_text(dx)} nm in x ({cell_x}, {group_x}) "
              f"and {nm_text(dy)} nm in y ({cell_y}, {group_y})")
    return status


if __name__ == "__main__":
    sys.exit(main())
