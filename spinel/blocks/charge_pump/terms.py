# ======================================================================
# terms.py   the charge pump's timing error split into its terms
# ======================================================================
# Runs the tran_ideal bench on the schematic at one corner and three output
# voltages, four times each (full, held, offset, half), and splits the net
# charge per cycle into the terms of the design note, section 4.6.

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spinel import spice
from spinel.blocks.charge_pump import netlist, sizing

BENCHES = sizing.ROOT / "benches" / "charge_pump"
VOUTS = (0.45, 0.9, 1.35)
OFFSET_MV = 5.0
PULSE_PS = sizing.PULSE_S * 1e12
NAMES = ["net_charge_fc", "i_up_ua", "i_dn_ua", "dum_signed_mv"]
# the timing budget of the design note, in ps at 50 uA; the plan names no
# budget for the drivers, which take what the other four leave of 10 ps
BUDGET_PS = {"static": 3.0, "sharing": 2.6, "transient": 1.4, "residue": 2.3}
TERMS = ("static", "drivers", "sharing", "transient", "residue")

# the signed DUM offset, the mean over the five measured leading edges
SIGNED = "let dum_signed_mv = mean(dum) * 1000\nprint dum_signed_mv\nlet net_charge_fc"
EDITS = {
    "full": [],
    "held": [("Xdut vdd", "Vhold dum 0 {vout}\nXdut vdd")],
    "offset": [("Xdut vdd", f"Vhold dum 0 {{vout + {OFFSET_MV / 1000:g}}}\nXdut vdd")],
    "half": [("Xdut vdd", "Vhold dum 0 {vout}\nXdut vdd"), ("Iref  vdd  iref dc 5u", "Iref  vdd  iref dc 2.5u")],
}


class TermsError(Exception):
    """A run that gave no figure, or figures that cannot be split."""


def bench_deck(bench, process, temp, vout, edits, block):
    """A charge pump bench with its lines edited, ahead of it the kit's process
    section, the temperature, VDD, OUT and the block's netlist."""
    path = BENCHES / f"{bench}.sp"
    text = path.read_text()
    for old, new in edits:
        if old not in text:
            raise TermsError(f"{path.name} has no line {old!r}, so it cannot be edited")
        text = text.replace(old, new, 1)
    title, body = text.split("\n", 1)
    # the kit's standard cells for a bench whose drivers are cells
    cells = f".include {spice.cell_library()}\n" if "sky130_fd_sc_hd__" in body else ""
    return (f"{title}\n.lib {spice.model_library()} {process}\n{cells}.temp {temp}\n"
            f".param vdd={sizing.VDD} vout={vout}\n{block}{body}")


def deck(process, temp, vout, edits, block):
    """The study's tran_ideal deck, which also prints the signed DUM offset."""
    return bench_deck("tran_ideal", process, temp, vout, [("let net_charge_fc", SIGNED)] + edits, block)


def split(runs):
    """The terms in ps, from the four runs of one output voltage: each a dict
    of NAMES."""
    for kind in EDITS:
        if kind not in runs:
            raise TermsError(f"no {kind} run")
        missing = [name for name in NAMES if name not in runs[kind]]
        if missing:
            raise TermsError(f"the {kind} run printed no {', '.join(missing)}")
    full, held, offset, half = (runs[kind] for kind in ("full", "held", "offset", "half"))

    def mean(run):
        return (run["i_up_ua"] + run["i_dn_ua"]) / 2

    def static(run):
        # uA x ps is 1e-3 fC
        return (run["i_up_ua"] - run["i_dn_ua"]) * PULSE_PS / 1000.0

    if mean(full) <= 0 or mean(half) <= 0:
        raise TermsError(f"mean currents {mean(full)} and {mean(half)} uA are not both positive")
    if mean(half) >= 0.8 * mean(full):
        raise TermsError(f"the half run's mean current {mean(half)} uA is not well below {mean(full)} uA")
    # held - static at two currents: I dw + residue, dw in fC per uA (ns)
    switching, switching_half = held["net_charge_fc"] - static(held), half["net_charge_fc"] - static(half)
    dw = (switching - switching_half) / (mean(held) - mean(half))
    per_mv = (offset["net_charge_fc"] - held["net_charge_fc"]) / OFFSET_MV
    sharing = per_mv * full["dum_signed_mv"]
    fc = {
        "static": static(held),
        "drivers": mean(held) * dw,
        "residue": switching - mean(held) * dw,
        "sharing": sharing,
        "transient": full["net_charge_fc"] - held["net_charge_fc"] - sharing,
    }
    # fC against uA: 1 fC / 1 uA is 1 ns, so 1000 ps
    to_ps = 1000.0 / mean(full)
    return {
        "terms_ps": {term: fc[term] * to_ps for term in TERMS},
        "full_ps": full["net_charge_fc"] * to_ps,
        "per_volt_ff": per_mv * 1000.0,
        "dum_signed_mv": full["dum_signed_mv"],
        "mean_ua": mean(full),
    }


def study(corner, table, folder, jobs=2):
    """Every run at one corner of the specification; returns the split for each voltage."""
    found = {c[0]: c for c in sizing.corners()}
    if corner not in found:
        raise TermsError(f"no corner {corner!r} in the specification (it has {', '.join(found)})")
    _, process, temp = found[corner]
    block = netlist.build(table).netlist()
    folder = Path(folder)
    jobs_list = [(vout, kind) for vout in VOUTS for kind in EDITS]

    def one(job):
        vout, kind = job
        text = deck(process, temp, vout, EDITS[kind], block)
        output = spice.run(text, folder / f"{kind}_{vout:g}", "tran")
        return job, spice.values(output, NAMES)

    with ThreadPoolExecutor(jobs) as pool:
        results = dict(pool.map(one, jobs_list))
    return {f"{vout:g}": split({kind: results[(vout, kind)] for kind in EDITS}) for vout in VOUTS}


def table_text(corner, found):
    lines = [f"timing error by term at {corner} (ps, signed; budget beside)", ""]
    head = f"{'term':<10}" + "".join(f"{v + ' V':>10}" for v in found) + f"{'budget':>10}"
    lines += [head]
    for term in TERMS:
        budget = BUDGET_PS.get(term)
        lines.append(f"{term:<10}" + "".join(f"{found[v]['terms_ps'][term]:>10.2f}" for v in found)
                     + (f"{budget:>10.1f}" if budget is not None else f"{'-':>10}"))
    lines.append(f"{'sum':<10}" + "".join(f"{found[v]['full_ps']:>10.2f}" for v in found))
    lines.append(f"{'fC per V':<10}" + "".join(f"{found[v]['per_volt_ff']:>9.1f}f" for v in found))
    lines.append(f"{'DUM (mV)':<10}" + "".join(f"{found[v]['dum_signed_mv']:>10.2f}" for v in found))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spinel.blocks.charge_pump.terms")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--sizing", default="build/charge_pump/sizing.json")
    parser.add_argument("--out", default="build/charge_pump/terms")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    table = json.loads(Path(args.sizing).read_text())
    found = study(args.corner, table, Path(args.out) / args.corner, args.jobs)
    (Path(args.out) / f"{args.corner}.json").write_text(json.dumps(found, indent=1) + "\n")
    print(table_text(args.corner, found), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
