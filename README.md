# Spinel

Spinel is a Python library of SKY130 analog layout primitives, drawn with gdstk from its own layer map and design rules. Each primitive writes its layout and its SPICE subcircuit from the same parameters, and bad parameters raise `ValueError` naming the parameter before anything is drawn. The library serves the clock generator of a time-gated SPAD imager TDC, 1.8 V devices only, starting with the DLL charge pump.

## 1. Set-up

On a fresh machine, from the project's root:

    make          # installs the Python packages into .venv, draws every sweep cell into build/gds, build/spice and build/geometry, sizes the charge pump, writes build/spice/charge_pump.spice and its sub-cells' netlists, draws cp_core and cp_buffer and writes the benches of the parts' configurations
    make test     # pytest, the ring and geometry checks on every sweep cell, signoff run on every configuration in signoff/, then the hand figures
    make mc SAMPLES=N   # the charge pump's Monte Carlo rows and its timing error from ideal sources (tran_ideal) at tt with N samples (default 200)
    make terms CORNER=C # the charge pump's timing error split into its terms at corner C (default ss_hot)

`make` creates a virtual environment in `.venv` inside the checkout and installs there the packages that `pyproject.toml` lists. The package itself is not installed, and every Python step runs from the checkout's root, so each checkout imports its own `spinel`. CI runs `.ci/run`, which runs the same two commands and prints `signoff/pending`.

## 2. Tools

The tools the project needs are listed in the following table.

| tool | from | used for |
|---|---|---|
| gdstk | PyPI | drawing the layouts |
| klayout (Python module) | PyPI | reading GDS in the checks and tests |
| numpy, pytest, pytest-xdist | PyPI | tests, one worker a core |
| Magic, netgen | the machine | extraction, DRC and LVS inside `signoff` |
| ngspice | the machine | benches |
| OpenVAF | the machine | Verilog-A models (not used yet) |
| `signoff` | the machine | the project's sign-off: DRC, LVS, extraction, specification rows, faults |
| sky130A | `$PDK_ROOT` | models and rule decks |

## 3. Sign-off

`signoff run signoff/NAME.toml` judges what `make` has built. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, one row each with its reason, and nothing is released while that list holds a row.

| configuration | contents |
|---|---|
| `signoff/primitives.toml` | the fixed primitive sweep of `spinel/sweep.py` (MOSFETs, pairs, mirrors, matched arrays with the charge pump's two, via stacks, MIM arrays and lone rings, each device in its own ring), at tt, ss_cold and ff_hot, the library's rows (extracted 1:4 mirror ratio error, extracted ratio of the charge pump's arrays, extracted MIM net capacitance against the kit's expression) with their benches in `benches/primitives/`, and the two faults that the geometry check must catch (`abab_mirror`, `ring_gap`) |
| `signoff/charge_pump.limits.toml` | the locked specification of the charge pump, copied unchanged |
| `signoff/charge_pump.toml` | the charge pump on its schematic (no layout yet) at the eleven corners of the specification, with its benches in `benches/charge_pump/` (the timing error, supply and DUM step rows in steady pumping with UP and DN from the kit's standard cells, `tran`), the project's own rows (the timing error from ideal 30 ps sources in cycles 6 to 10, slope, tracking, buffer step, buffer offset, DUM step, skew in steady pumping and after a step, the switch gates' crossings and the three start-up rows) and the `up_source_half_width` and `startup_removed` faults |
| `signoff/charge_pump_core.toml` | the steering core `cp_core` drawn and signed off in drc, lvs and pex, and the block's `tran`, `tran_ideal` and `skew` benches at the eleven corners with the extracted core in place of its subcircuit and the rest of the block on the schematic; rows at the bounds of the block's timing error (both forms), supply current and skew error, the capacitance of X and Y (a stretch row at the plan's 65 fF) and its ratio to a hand calculation at tt (`nodes` bench) |
| `signoff/charge_pump_buffer.toml` | the DUM buffer `cp_buffer` drawn and signed off in drc, lvs and pex, and the block's `buffer` and `buffer_step` benches at the eleven corners with the extracted buffer in place of its subcircuit; rows at the bounds of the block's tracking, overshoot and ringing |
| `signoff/include/charge_pump_corners.toml` | the specification's eleven corners for both configurations of the parts, equal to the locked limits' (a test compares them) |

## 4. Layout

| path | contents |
|---|---|
| `spinel/tech.py` | layer map, 5 nm grid, rule values under the kit's rule names |
| `spinel/primitives/` | `finger_row`, `mosfet`, `matched_pair`, `current_mirror`, `matched_array`, `via_stack`, `mim_array`, `guard_ring`, the `Cell` they return and the `Router` that wires composed cells |
| `spinel/area.py` | matched rows against separate devices (`python -m spinel.area`, writes `doc/matched_area.rst`) |
| `spinel/sweep.py` | the fixed sweep signed off in every CI run |
| `spinel/checks/rings.py` | guard ring check (`make check-rings`): closed tap, implant, connection of port B to every tap; no tap or diffusion in a cell that declares no ring |
| `spinel/checks/geometry.py` | geometry check (`make check-geometry`): finger counts and sizes of every declared device and dummy, centroids of matched groups, declared rings, MIM units |
| `spinel/checks/hand.py` | hand figures from the kit's files beside the library benches at tt (`make check-hand`, after signoff) |
| `spinel/blocks/charge_pump/` | `sizing.py` (device data at every corner, the sizing table `build/charge_pump/sizing.json`), `netlist.py` (the block's subcircuit from the primitives, with its two matched arrays `cp_array_n` and `cp_array_p`, the steering core `cp_core` and the DUM buffer `cp_buffer`), `core.py` and `buffer.py` (the layouts of `cp_core` and `cp_buffer`), `parts.py` (the block's benches with one sub-cell left to signoff, in `build/benches/`), `nodes.py` (the capacitance of X and Y beside its hand calculation) and `terms.py` (the timing error by term, `make terms`) |
| `spinel/spice.py` | ngspice runs of the project, each in its own folder with `benches/.spiceinit` |
| `benches/.spiceinit` | the kit's ngspice behaviour (`ngbehavior=hsa`) and one thread, for every project run |
| `benches/primitives/` | benches of the library's rows: `mirror.sp` (1:4 mirror ratio) and `mim.sp` (MIM net capacitance) |
| `benches/charge_pump/` | `dc`, `leak`, `slope`, `buffer`, `buffer_step`, `buffer_mc`, `tran`, `tran_ideal`, `skew`, `skew_step`, `gates`, `startup` and `startup_idle` |
| `signoff/` | configurations, the locked limits copy, the pending list |
| `doc/` | primitives datasheet, design review table, charge pump design note |
| `tests/` | pytest files, `cases/` for inputs written here, `faults/` for the planted faults of both configurations |
