# ======================================================================
# decks.py   charge pump benches on a stand-in or the schematic
# ======================================================================

from pathlib import Path

from spinel import spice
from spinel.blocks.charge_pump import terms

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "charge_pump"


def stand_in(i_up, i_dn, offsets=(0.0, 0.0, 0.0, 0.0)):
    """A charge_pump of behavioural sources: i_up into OUT with UP high, i_dn out
    of OUT with DN high (uA), and DUM at OUT plus an offset (mV) for each state."""
    idle, up, dn, both = offsets
    state = "(v(up)>0.9 ? (v(dn)>0.9 ? {} : {}) : (v(dn)>0.9 ? {} : {}))".format(both, up, dn, idle)
    return f""".subckt charge_pump VDD VSS UP DN IREF OUT DUM
Bout VSS OUT i = {{(v(up) > 0.9 ? {i_up}e-6 : 0) - (v(dn) > 0.9 ? {i_dn}e-6 : 0)}}
Bdum DUM VSS v = {{v(out) + {state}*1e-3}}
Rref IREF VSS 100k
.ends
"""


def gates_stand_in(p_lead, p_trail, n_lead, n_trail, late_ps=150):
    """The stand-in charge_pump with internal switch gates that cross at known
    levels: the PMOS gates UPB and UPD at p_lead on UP's leading edge and p_trail
    on its trailing edge, the NMOS gates DND and DNB at n_lead and n_trail (V).
    The gates follow a copy of UP and DN late_ps late, as the drivers do. On
    the copy's edges the two gates of a pair move alike and meet at the set
    level, and once the copy is high, the gate that opens a switch is at its
    rail too. The level turns from lead to trail 100 ps into the copy's pulse
    in the last measured cycle (UP rises at 14.9 ns), between that pulse's
    edges for any late_ps."""
    switch = (14.9e3 + late_ps + 100) * 1e-12
    p = f"(time < {switch:.6g} ? {p_lead} : {p_trail})"
    n = f"(time < {switch:.6g} ? {n_lead} : {n_trail})"
    # the gates inside an instance XCORE, as the block places its steering core
    core = f""".subckt cp_core VSS
Vlate LATE VSS pulse(0 1.8 {(500 + late_ps) * 1e-3:g}n 30p 30p 170p 1.6n)
Bupb UPB VSS v = {{1.8 - v(late)}}
Bupd UPD VSS v = {{v(late) < 1.799 ? max(0, v(late) - 1.8 + 2 * {p}) : 1.8}}
Bdnd DND VSS v = {{v(late)}}
Bdnb DNB VSS v = {{v(late) < 1.799 ? min(1.8, 2 * {n} - v(late)) : 0}}
.ends
"""
    return core + stand_in(50, 50).replace("Rref IREF VSS 100k\n", "Rref IREF VSS 100k\nXCORE VSS cp_core\n")


def edited(text, edits):
    """A deck with each (old, new) pair replaced once, by exact text."""
    for old, new in edits:
        if old not in text:
            raise ValueError(f"the deck has no line {old!r}")
        text = text.replace(old, new, 1)
    return text


def stand_in_deck(bench, block, params="", edits=()):
    title, body = edited((BENCHES / f"{bench}.sp").read_text(), edits).split("\n", 1)
    # a bench whose drivers are the kit's standard cells runs them at tt
    cells = ""
    if "sky130_fd_sc_hd__" in body:
        cells = f".lib {spice.model_library()} tt\n.include {spice.cell_library()}\n"
    return f"{title}\n{cells}.param vdd=1.8\n{params}{block}{body}"


def run_stand_in(folder, bench, block, names, params="", edits=()):
    """The figures a bench prints on a stand-in block."""
    deck = stand_in_deck(bench, block, params, edits)
    return spice.values(spice.run(deck, folder, bench), names)


def run_schematic(folder, bench, block, names, edits=(), process="tt", temp=27, vout=0.9):
    """The figures a bench prints on the schematic's netlist at one corner."""
    deck = terms.bench_deck(bench, process, temp, vout, list(edits), block)
    return spice.values(spice.run(deck, folder, bench), names)


def idle_figure(folder, block, name, expression, process="tt", temp=27):
    """One figure of an operating point of the schematic's netlist, UP and DN
    low, OUT at 0.9 V, IREF from an ideal 5 uA source."""
    deck = f"""* idle operating point of the charge pump
.lib {spice.model_library()} {process}
.temp {temp}
{block}
Vdd vdd 0 1.8
Iref vdd iref 5u
Vout out 0 0.9
Xdut vdd 0 0 0 iref out dum charge_pump
.control
op
let {name} = {expression}
print {name}
.endc
.end
"""
    return spice.values(spice.run(deck, folder, "idle"), [name])[name]
