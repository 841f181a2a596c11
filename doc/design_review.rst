=============================
Design review: findings table
=============================

1. Findings
===========

The plan of the charge pump and its library had two reviews before any design work. The first is the plan's own review, whose findings are numbered 1.1 to 1.10 below as there. The second is a later review of the plan and the specification, whose cases are numbered R2.1 and R2.2. A third review read the landed primitives and a floorplan. Its findings 4.1 and 4.2 are M1 and M2 of section 3, and 4.3 and 4.4 stand at the end of this table. A fourth review read the layout plan, and its findings 5.1 to 5.4 follow them. A fifth review powered the schematic up and ran its benches again by other methods, and its findings 6.1 to 6.7 follow those. Finding 7.1 came from driving UP and DN with the kit's standard cells. Each row gives the failing case, its severity, the fix, and the test or signoff run that covers it now. A finding whose part is not built yet says so, and its rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1.1
     - PMOS switches of L = 0.35 um and about 20 um width need driver currents that take the supply to 161 to 214 uA against the 150 uA row.
     - serious
     - Switches of L = 0.15 um and 8 to 10 um width; drivers budgeted from simulated gate charge (123 uA in all).
     - Half, on the schematic: the switches are L = 0.15 um, 10 um (PMOS) and 2 um (NMOS), and ``leak.leakage_na`` reads 0.0040 nA at ff_hot in the clean-clone CI run of commit 888bc76. The switches are now 8 um (PMOS) and 2 um (NMOS), and the drivers are budgeted from their simulated supply charge per cycle at every corner (53.55 uA at ff_hot, 146.30 uA in all with the two-finger generator feeds of the matched arrays). ``tran.supply_ua`` reads at most 145.97 uA (ff_hot, 1.35 V) in the clean-clone CI run of commit 7c33e52, which passes on the schematic with 4.03 uA to spare, short of the 10 uA of finding 5.2 (``checks:charge_pump:supply_margin`` is pending). The extracted netlist is not covered yet.
   * - 1.2
     - A 10 uA buffer lets DUM swing 116 to 214 mV on every steering edge, giving 8 to 19 ps of timing error at OUT = 1.35 V, and cannot carry the 55 uA of the UP-only and DN-only states.
     - serious
     - About 1 pF of MIM on DUM, a two-stage buffer with a class-AB output, tracking measured in all four states.
     - Half, on the schematic: 1 pF of MIM on DUM, a two-stage class-AB buffer, and ``buffer.tracking_mv`` in all four states at most 0.249 mV (ss_cold) in the clean-clone CI run of commit 888bc76. In ``signoff run signoff/charge_pump.toml`` on commit bda090b, ``tran.dum_step_mv`` reads at most 1.14 mV (ss_hot, 1.35 V) and ``tran.timing_error_ps`` at most 7.41 ps (ss_hot, 1.35 V), both passing at the 33 points. ``skew.skew_error_ps`` misses at 31 of 33 points (56.50 ps at sf_cold, 0.45 V) and is pending: while UP alone is high the buffer holds DUM only through its output conductance within the bench's 16 ns, and DUM settles 21 to 25 mV under OUT. The extracted netlist is not covered yet.
   * - 1.3
     - A complementary input pair of plain devices has a dead band near 0.5 to 0.85 V at ss_cold.
     - serious
     - pfet_01v8_lvt input pair (nfet_01v8_lvt allowed).
     - On the schematic: the buffer's input pairs are nfet_01v8_lvt and pfet_01v8_lvt, and the sizing code refuses a dead band or an uncovered range end from the pairs' measured V_GS at every corner (the NMOS pair reaches down to 0.575 V and the PMOS pair up to 1.059 V at their worst corners). ``buffer.tracking_mv`` over 0.45 to 1.35 V in all four states reads at most 0.249 mV (ss_cold) at the eleven corners in the clean-clone CI run of commit 888bc76. The extracted netlist is not covered yet (no layout).
   * - 1.4
     - The geometry check fails a clean ring-only cell on "no devices" and loses a diode-connected mirror reference.
     - serious
     - Declarations of devices, groups and rings; fingers assigned by nets; "no devices" only where a matched group is declared.
     - The geometry check (``spinel/checks/geometry.py``, ``make check-geometry``) reads each sweep cell's declaration and assigns fingers to devices by their nets. ``tests/test_geometry.py`` covers a ring-only cell passing, a diode-connected reference kept as a device (``diode_reference_kept``), a missing ring failing, a garbled GDS and declaration failing, and centroids one grid step apart failing in x and y in both orders. ``make check-geometry`` passes all 54 sweep cells, the five lone rings and two via stacks among them on their rings alone and the four lone MIM arrays on their units.
   * - 1.5
     - Halving "the UP source width" in a mirror with one W halves the reference too, and a two-row ABAB patch is still common-centroid.
     - serious
     - ``up_source_half_width`` halves the output device alone; ``abab_mirror`` places every row ABAB.
     - The ABAB half: the ``abab_mirror`` fault of ``signoff/primitives.toml`` places every row of every mirror RROORROO, the same way in every row. The faults check of ``signoff run signoff/primitives.toml`` reports it caught, and its record shows all 8 sweep mirrors failing with "not common-centroid" and all 6 pairs passing. ``tests/test_geometry.py`` passes an ABAB row over a BABA row and fails an ABAB row over an ABAB row. The ``up_source_half_width`` half is the fault of ``signoff/charge_pump.toml``, which halves the UP source's finger count and fails ``updn_mismatch`` with I_UP at 24.90 uA (finding 5.3 below).
   * - 1.6
     - Against W L 2 fF/um2, a 10 um MIM unit is +17% at cap high and -10% at cap low, so a 5% row fails at 4 of 11 corners.
     - serious
     - Compare with the kit's own expression at the run's corner, in the MIM row and in the ``slope`` bench (finding 4.3 adds the perimeter term).
     - The MIM rows of ``signoff/primitives.toml`` (``mim_w20_top``, ``mim_w8_top``, ``mim_w6_a``, ``mim_w6_b``, ``mim_pump_out``, ``mim_pump_dum``, ``mim_over_pair``) take the reference from the kit's camimc, cpmimc, m3_dw and tol_m3 at each corner. In the clean-clone CI run of commit f2d7303 they read 1.01% to 3.47% above it, worst at ff_hot, at tt, ss_cold and ff_hot. The ``slope`` bench of the charge pump takes the loop capacitor's C_MIM by the same expression, and ``slope.slope_error_pct`` reads at most 0.014% (ff_hot) on the schematic in the clean-clone CI run of commit 888bc76.
   * - 1.7
     - At the row's 4% mismatch the static term alone is 8 ps of the 10 ps timing budget.
     - serious
     - Design target of 1.5% mismatch at every voltage and corner; the row is unchanged.
     - Half, on the schematic: ``dc.mismatch_pct`` reads at most 0.157% (sf_cold) over 0.45 to 1.35 V at the eleven corners in the clean-clone CI run of commit 888bc76, inside the 1.5% target. In ``signoff run signoff/charge_pump.toml`` on commit bda090b the ``tran`` half reads 0.11 to 7.41 ps at the 33 points. ``make terms CORNER=ss_hot`` on the same commit puts the static mismatch at 0.20 ps or less at each voltage, against 7.38 ps for the whole error at 1.35 V, and 40 mismatch samples at tt give a 3 sigma timing error of 26.4 to 44.9 ps, of which the current mismatch is 4.69 ps sigma; the rest grows with OUT and is likely the buffer's random offset (Charge pump: design note, sections 4.6 and 4.7). The extracted netlist is not covered yet (no layout).
   * - 1.8
     - Mirrors at L = 0.5 um give a 3 sigma mismatch of about 24%, far over the 6% stretch rows.
     - serious
     - Mirror areas set by the sizing code from the Pelgrom budget.
     - On the schematic: L = 1 um mirrors with 20 to 160 um2 per unshared device and a 12.5 uA PMOS reference; the sizing code predicts 6.81% at 3 sigma, and the three stretch rows read 6.87%, 6.75% and 6.69% (40 samples at tt) in the clean-clone CI run of commit 888bc76. The rows are missed and listed (``stretch:charge_pump:mc_mismatch``); the extracted netlist is not covered yet.
   * - 1.9
     - The first estimate of CI time is 105 to 120 core-minutes, over 60 minutes on 2 cores.
     - serious risk
     - Short ``tran`` form, ``slope`` with its own step, C-only parasitics, run times printed by CI.
     - Partly: CI prints the wall time of ``make`` and of each configuration. ``tests/test_charge_pump.py`` compares the short ``tran`` form with 40 cycles at tt and 0.9 V (within 0.5 ps), and the three-pass ``skew`` form with 150 cycles at sf_cold and 0.45 V (finding 6.6).
   * - 1.10
     - A Monte Carlo row at 0.9 V alone misses the range ends, where the mismatch is spent.
     - minor
     - The locked stretch rows sample 0.45, 0.9 and 1.35 V.
     - On the schematic: the ``dc`` bench prints the signed mismatch at 0.45, 0.9 and 1.35 V, and the three rows run 40 samples at tt in the clean-clone CI run of commit 888bc76 (6.87%, 6.75%, 6.69%). The extracted netlist is not covered yet.
   * - R2.1
     - The buffer's random offset is in no budget. With the plan's 5.86 mV um over 4 um2, 3 sigma is 8.8 mV, which shares 0.57 fC through 65 fF per cycle, 11.4 ps on its own. The corners carry no mismatch and the Monte Carlo rows read only the DC currents.
     - serious
     - Budget systematic plus 3 sigma random offset together, size the input pairs for it, and add a Monte Carlo row on signed V(DUM) - V(OUT) at 0.45, 0.9 and 1.35 V.
     - On the schematic: the ``buffer_mc`` bench and the stretch rows ``buffer_offset_low``, ``_mid`` and ``_high`` (40 samples at tt) read 10.08, 9.17 and 9.30 mV against 3 mV in the clean-clone CI run of commit 888bc76, where the sizing code predicts 9.9 mV (1.64 mV sigma from the pairs, 2.86 mV from the folding sources). The rows are missed and listed (``stretch:charge_pump:buffer_offset``), and the trade is in the charge pump design note, section 4.4. The timing error over mismatch (``make mc`` with ``tran``) and the extracted netlist are not covered yet.
   * - R2.2
     - A two-stage buffer unstable near 15 MHz at OUT = 0.9 V passes every bench, because the operating-point benches find its equilibrium, the transient benches end after a quarter of its period, and ``slope`` reads only OUT.
     - serious
     - A step bench that watches DUM for several hundred ns in all four UP/DN states, at every corner and across the OUT range, with limits on overshoot and remaining ringing.
     - On the schematic: the ``buffer_step`` bench steps OUT by 50 mV around 0.45, 0.9 and 1.35 V and watches DUM for 500 ns in all four states at the eleven corners. ``buffer_overshoot`` reads at most 8.62% (sf_hot, 0.9 V, limit 15%) and ``buffer_ringing`` at most 0.092 mV (fs_hot, 0.45 V, limit 1 mV) in the clean-clone CI run of commit 888bc76. The extracted netlist is not covered yet (no layout).
   * - 4.3
     - The kit's cap_mim_m3_1 is camimc wc lc + cpmimc 2 (wc + lc). A reference of ca (W + dw) (L + dw) drops the second term, 3.7% of a 10 um unit at typical and 5.9% at cap high, so a 5% row would fail a correct array at cap high or pass a wrong one.
     - serious
     - The row and the ``slope`` bench use the kit's whole expression at the run's corner.
     - The ``mim`` bench (``benches/primitives/mim.sp``) computes both terms from the kit's parameters at the run's corner. ``make check-hand`` compares its tt reference for the charge pump's OUT net with a hand calculation of 1953.1 fF of area and 47.5 fF of perimeter, to 0.1%, so a reference without the perimeter (2.4% low) fails, and ``tests/test_hand.py`` holds that case. In the clean-clone CI run of commit f2d7303 the reference read 2000.62 fF against 2000.6 fF from the hand calculation.
   * - 4.4
     - With the 2 pF and 1 pF plates beside the devices, the block needs 80.2 um square with 2 um routing channels, over the 80 by 80 um row.
     - serious
     - Plates over devices wired on met2 and below, accepted only where signoff's drc passes on the whole block; the input pair gives way to the area row before the stretch offset row.
     - The library half: ``mim_array`` draws both capacitors as one 49.49 by 33.0 um array, and ``sweep_mim_over_pair_nfet_01v8_w1_l0p5_nf4_r2_d1`` (one unit over a two-row pair in its ring, no via2) is clean in signoff drc, lvs and pex, with its top net 2.32% to 3.24% above the kit's expression. capm.8 (via2 kept 0.14 um from capm) and capm.11 (other met3 kept 1.34 um from capm) enter every keep-out. The block half is not covered yet: the charge pump has no layout (``charge_pump:drc``, ``charge_pump:spec:width`` and ``charge_pump:spec:height`` are pending).
   * - 5.1
     - With the node under each cascode left unwired, PS and PSC become 20 series pairs with 20 private nodes, while the schematic holds one node xs, so LVS cannot match device or net counts. Odd counts per row need a break or a dummy, and a dummy beside a lone drain is a device on IREF, PBIAS, PCAS or NCAS that the schematic does not hold.
     - serious
     - Every node under a cascode is contacted and joined for each device on a met2 track, lone drains stand beside breaks and dummies only at the rows' ends on the rail, and the netlist places the arrays as the subcircuits that ``matched_array`` writes.
     - ``cp_array_n`` and ``cp_array_p``, sweep cells of ``signoff/primitives.toml`` in their rings at the sizing table's counts, pass signoff lvs against the subcircuits that ``matched_array`` writes, with one node a device, and drc and pex, in the clean-clone CI run of commit 7c33e52. Each has one break a row (NR and NG, and PG alone, have an odd count in each row), and the geometry check puts every source and cascode centroid at the array's centre with 0 nm offset. ``tests/test_array.py`` refuses every count that no pattern centres, draws every other, and checks that no dummy touches a region off the rail and every lone drain stands beside a break. The block's layout is not built yet.
   * - 5.2
     - The sizing table left about 3 fF for the driver nets' wiring under the 150 uA supply row, at 1.125 uA per fF, and the same wire slows the 2 um NMOS switch gates more than the PMOS ones, so a timing error balanced on the schematic drifts after extraction.
     - serious
     - The schematic keeps 10 uA below the row, the drivers are sized again on the extracted steering core, and the timing error is measured there.
     - Measured, not met. ``signoff/charge_pump_core.toml`` runs ``tran``, ``tran_ideal`` and ``skew`` at the eleven corners with the extracted ``cp_core`` in the block. In the clean-clone CI run of commit 80c673c the timing error read 20.62 ps (ss_hot, 1.35 V), in cycles 6 to 10 after a start from the idle operating point with UP and DN from ideal 30 ps sources (now ``timing_error_ideal``). In ``signoff run`` on the tree of commit 0344f25, in steady pumping with UP and DN from the kit's standard cells, the extracted core reads 61.02 ps and the schematic 14.45 ps (both ss_hot, 1.35 V), and the supply 163.54 uA against 145.25 uA (ff_hot, 1.35 V). The steady skew error reads 20.76 ps (ss_cold, 0.45 V) against 6.74 ps. The twelve driver nets hold 17.6 fF of extracted wiring after the drivers took the met1-port mosfet drawing (19.9 fF before). All four rows are listed in ``signoff/pending``, and so is the schematic's margin of 4.75 uA (``checks:charge_pump:supply_margin``).
   * - 5.3
     - Every finger of the PMOS array has one W with its cascode stacked on it, so halving the W of PS alone cannot be drawn, and the planted run would stop at the build without showing I_UP near 25 uA.
     - serious
     - The fault halves the UP source's finger count in the sizing code (20 to 10), its cascode following from the same entry; the array takes the odd count of 5 a row beside a break.
     - The ``up_source_half_width`` fault of ``signoff/charge_pump.toml``. In the clean-clone CI run of commit 7c33e52 its faults check reports it caught by ``spec:updn_mismatch/schematic``, 66.99% against 4% at sf_cold and outside at all 11 corners. The ``dc`` runs of its record read I_UP 24.90 uA and I_DN 49.91 uA at tt (I_UP 24.87 to 24.92 uA over the corners), and its netlist holds PS and PSC at m = 10, so the row fails because I_UP is halved. It is judged on the schematic, since the block's layout is not built yet.
   * - 5.4
     - Under a plate met3 is barred and via2 kept out, while every ``finger_row`` cell holds met1 strips and met2 tracks of its own, so a met2 wire across the buffer band touches the cells' tracks and merges nets, and a detour lengthens X against Y.
     - serious
     - X and Y stay inside the first column, the buffer has a column of its own, nets between columns use a channel, and the router refuses a wire that touches or comes within spacing of another net's shape on its layer.
     - The router half: ``tests/test_route.py`` refuses a wire across another net's met2 track by name, a wire into the keep-out of a MIM plate on met3, a wire one grid step inside a spacing rule (and accepts one at the rule), and two cuts of one net closer than their spacing rule. The sweep cell ``sweep_route_nfet_01v8_w1_l0p5_nf1`` (two devices in one ring, an L of met1 and met2 from one drain to the other gate) is clean in signoff drc and lvs in the clean-clone CI run of commit 80c673c, as are ``cp_core`` and ``cp_buffer``, whose every wire the router drew. ``cp_core`` keeps X and Y inside its column, and ``cp_buffer`` wires its bands on met2 and below with no via2. The LVS of the whole block comes with the layout's third step (``layout:charge_pump:cell``).
   * - 6.1
     - VDD, IREF and OUT ramped from 0 over 1 us or 100 us with UP and DN low leave the block with NCAS at 0.13 to 0.34 V, IREF's node at its source's compliance and DUM 96 to 186 mV under OUT, at tt, ss_cold, ff_hot, sf_cold and fs_hot. The bias loop holds a state with no current, and the operating points reach the live state only through gmin stepping.
     - serious
     - A start-up diode (nfet_01v8, 1 by 1 um) from IREF's node into NCAS, which conducts only while IREF's node stands a threshold above NCAS. Once started NCAS stands above IREF's node and the diode is off; the sizing code refuses a generator that leaves less than 0.1 V (0.172 V at ff_cold). A ``startup`` bench and the ``startup_removed`` fault.
     - On the schematic: ``startup_gap`` (0.038 mV worst, fs_hot), ``startup_current`` (0.00024%, fs_cold) and ``startup_idle`` (50 fA, sf_hot) at the eleven corners, both ramps and OUT = 0.45, 0.9 and 1.35 V, in ``signoff run signoff/charge_pump.toml`` on the tree of commit efc9828. The ``startup_removed`` fault of that run is caught by ``startup_current`` at all 22 points, with I_UP and I_DN of 1.3 nA or less after the power-up. Without the diode the present schematic powered up dead at all eleven corners in scratch runs. The operating points still need gmin stepping to converge, from the bias's stacked cascodes starting at 0, but with one state left they find the state that power-up reaches (charge pump design note, section 2.4). The extracted netlist is not covered yet.
   * - 6.2
     - The ``tran`` deck at ss_cold with reltol 1e-5 stopped at 2.1 ns with "timestep too small"; ngspice ended without an error status, the ``integ`` over 8.1 to 16.1 ns read 0 and the deck printed ``timing_error_ps = 0``.
     - serious
     - Every transient bench compares the last time point of its run with its stop time and with the end of every window, and prints no figure when either is short.
     - ``tests/test_bench_runs.py``: each transient deck cut short of its first window prints no figure and whole prints its figure, on stand-ins, and ``tran`` stopped by a real "timestep too small" on a stand-in prints none; ``tests/test_startup.py`` does the same for the start-up benches, cut short of a window or of the stop time. In scratch runs the tenfold tighter reltol did not abort the present schematic at ss_cold. At ss_cold and 1.35 V the ``tran`` figure reads 5.702 ps with the deck's 2 ps step and 5.638 ps with 0.25 ps (the test asks for 0.5 ps).
   * - 6.3
     - The ``skew`` row read 56.61 ps at sf_cold, 0.45 V, 8 ns after UP widened, with DUM 21 mV under OUT, because the buffer's loop needs about 100 ns to carry DUM's new mean current; after 145 cycles the same point read 13.9 ps.
     - moderate
     - ``skew`` judges the pattern in steady pumping, and the 5-cycle form stays as ``skew_step`` with its row, printed and listed.
     - The ``skew`` and ``skew_step`` benches and rows. The plan's pre-load of I_DN 200 ps / 1.6 ns read 9.42 ps at that point against 13.91 ps after 150 cycles, because DUM also gives up the skew charge, so ``skew`` finds DUM's mean current in three passes (charge pump design note, section 7). ``tests/test_charge_pump.py`` compares it at sf_cold, 0.45 V with 150 settling cycles (6.74 against 7.08 ps). ``skew_step_error`` reads 48.52 ps (ss_hot, 1.35 V) in ``signoff run signoff/charge_pump.toml`` on the tree of commit efc9828 and is listed.
   * - 6.4
     - The plan's supply table totalled 124 uA while the measured branches total 146.30 uA, 3 uA remained for wiring with a start-up circuit, and the steady skew pattern read 150.78 uA at ff_hot.
     - serious
     - The table rebuilt from the measured branches, the row judged in lock, at least 11 uA freed on the schematic before the block is assembled, the held-skew supply printed.
     - Half: the design note's supply table holds the measured branches and the start-up diode, which draws nothing from VDD (146.00 uA predicted), and ``tran.supply_ua`` reads 145.63 uA (ff_hot, 1.35 V) in ``signoff run signoff/charge_pump.toml`` on the tree of commit efc9828. ``skew.skew_supply_ua`` prints 150.48 uA there and is not a row. The margin for wiring (4.37 uA against 10 uA) stays listed as ``checks:charge_pump:supply_margin``, to be freed with the drivers on the extracted steering core.
   * - 6.5
     - In steady pumping the ``skew`` row still missed: 13.9 ps at sf_cold, 0.45 V and 11.8 ps at ff_cold, from DUM's 8 mV swing and the 40 to 118 fF per volt of conduction between OUT and DUM through the overlapping switches; 1.5 pF on DUM gave 10.8 ps and 4 pF 6.1 ps with 27.9% overshoot.
     - serious
     - A circuit change with less conduction between OUT and DUM during the overlap, or more DUM capacitance with the buffer compensated again.
     - On the schematic: the DN side's long driver PMOS went from 0.42/0.30 to 0.42/0.20 um, which shortens the NMOS pair's overlap, and ``skew_error`` reads at most 6.74 ps (sf_cold, 0.45 V) at all 33 points in ``signoff run signoff/charge_pump.toml`` on the tree of commit efc9828, with ``gate_cross_n`` at 1.575 V against 1.5 V. The attempts (0.25, 0.22 and 0.15 um, stronger DN final inverters, 1.5 and 2 pF on DUM) are in the charge pump design note, section 2.2. With 1 fF more on each driver net the timing error reached 11.79 ps in scratch runs. On the extracted steering core the steady skew error reads 20.76 ps (ss_cold, 0.45 V) in ``signoff/charge_pump_core.toml``, listed as ``charge_pump_core:spec:skew_error``. The extracted netlist is not covered yet.
   * - 6.6
     - A point of 150 settling cycles takes 101 to 133 s against 14 s for ``tran``, so 33 points on two netlists would take 110 to 146 core-minutes.
     - serious
     - The steady form starts from an operating point with a bench-only current drawn out of DUM, released when pumping starts, and is compared once with a 150-cycle run.
     - The three-pass ``skew`` deck takes about 25 s a point and its comparison test about 66 s. ``signoff run signoff/charge_pump.toml`` on the tree of commit efc9828 spent 1151 s of processor time on the whole configuration, faults included. CI prints the wall time of each configuration.
   * - 6.7
     - An always-on pfet_01v8 of 0.42/4 um from VDD to NCAS starts the block and passes both start-up rows while drawing 2.6 to 3.1 uA against a 1 uA budget.
     - serious
     - The start-up circuit's own current once started is a row of at most 1 uA at every corner.
     - ``startup_idle`` reads the diode's drain current after the power-up, at most 50 fA (sf_hot) in ``signoff run signoff/charge_pump.toml`` on the tree of commit efc9828. ``tests/test_startup.py`` runs it on a stand-in whose start-up device draws 2.6 uA, which passes ``startup_gap`` and ``startup_current`` and fails ``startup_idle``, and on values of 1.01 and 0.99 uA with the worst level first or last. On an extracted netlist the bench needs a probe that the extraction keeps (listed with the row).
   * - 7.1
     - With inv_1 then inv_2 driving 200 ps pins the schematic reads 14.45 ps (ss_hot, 1.35 V), because the pins meet unlike first stages.
     - serious
     - Not met: equal first stages cost 6 to 13 uA more supply.
     - ``tran``; listed.

2. Review of the landed primitives
==================================

The cases below were found in the landed MOSFET and guard ring primitives with signoff runs and short ngspice runs, before the matched rows are built on them. Each is kept as a test or a sweep cell. The table gives the failing case, its severity, the fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The ring check merged the device's own li1 and met1 with the ring, so it failed ``sweep_nfet_01v8_w4_l2_nf1`` ("li1: ring open (4 polygons, 1 holes)"). It passed a lone ring with every mcon removed, and substrate rings under nsdm or with no implant.
     - serious
     - The check judges the ring's own shapes: the one tap polygon with a hole, li1 and met1 over that tap only, the implant over every tap, every diffusion inside the hole, and the B label connected to every tap through licon, li1, mcon and met1 (``klayout.db`` connectivity).
     - The cases of ``tests/cases/rings.json`` (device in its ring passes, no mcon fails "not connected", wrong or missing implant fails, a one-grid-step gap fails "ring open", a loose tap column fails) and the garbled and missing GDS tests. ``make check-rings`` passes on all 54 sweep cells, the four lone MIM arrays among them on drawing no tap and no diffusion.
   * - P2
     - ``in_ring(mosfet("nfet_01v8", 32, 2, 16))`` failed Magic's latch-up rule LU.2 three times, because the middle of a row over about 29.7 um in both directions is 15 um or more from every tap contact.
     - serious
     - Rows whose half height and ring distance exceed the reach are split into segments of at most 27 um by tap columns, each contacted on li1 and taken under the source bus to a met1 body rail (port B). The reach is 14.5 um against Magic's 14.915 um grow. No width is refused, because a column spans the full finger height and so serves every width.
     - Sweep cells ``sweep_nfet_01v8_w32_l2_nf16`` and ``sweep_pfet_01v8_w32_l2_nf16`` (one column each) and the 38 um rows ``sweep_nfet_01v8_w4_l2_nf16`` and ``sweep_pfet_01v8_w4_l2_nf16`` (served by the ring alone), clean in signoff drc. ``tests/test_mosfet.py`` checks the reach from every tap contact on seven rows up to 60 um wide.
   * - P3
     - ``guard_ring`` accepted a 0.15 um hole but drew illegal rings below about 0.63 um: the implant hole broke psdm.1 or nsdm.1, and near 0.25 um the taps broke difftap.3 or the box raised "negative size".
     - moderate
     - A hole below difftap.3 (0.27 um) is refused naming ``inner``. Where the implant hole would be narrower than 0.38 um the implant fills the hole.
     - ``test_small_hole_fills_the_implant``, ``test_implant_hole_at_its_minimum`` and ``test_hole_below_tap_spacing_is_refused``.
   * - P4
     - Two ``guard_ring("substrate", box)`` calls with different boxes both took the name ``ring_substrate``. The GDS kept one definition, ring A was drawn with ring B's hole, and signoff drc and lvs both passed.
     - serious
     - Default ring names are built from every parameter, and ``Cell.write_gds`` raises when two different drawings share a name (equal drawings are written once).
     - ``test_default_names_differ_with_every_parameter``, ``test_two_rings_keep_their_own_holes``, ``test_one_name_for_two_drawings_is_refused``.
   * - P5
     - ``mosfet(..., nf=numpy.int64(3))`` raised "expected a whole number".
     - minor
     - Every ``numbers.Integral`` is accepted, bool and float still refused.
     - ``test_numpy_integer_finger_count``.
   * - P6
     - Without ``ngbehavior=hsa`` the kit loads another model bin: at tt with Vgs = Vds = 0.9 V an nfet_01v8 of W = 32, L = 0.5, nf = 8 gave 660.7 uA instead of 621.7 uA.
     - serious
     - ``benches/.spiceinit`` holds the kit's behaviour and one thread, and ``spinel.spice.run`` copies it into every run folder of the project.
     - ``tests/test_spice.py`` runs ngspice once: nf = 8 and eight devices of nf = 1 both give 621.7 uA, and nf = 4 at the same total W gives 668.1 uA (7.5% more).
   * - P7
     - signoff's lvs does not compare nf and drops shorted dummies. A schematic of nf = 4 matched eight drawn 4 um fingers, and a schematic with an extra shorted device passed.
     - serious
     - The geometry check will count the fingers and dummies of every declared device.
     - The geometry check counts the fingers of every declared device and dummy from the GDS (``make check-geometry``, ``tests/test_geometry.py``). Both lvs results were seen in a scratch signoff run outside the repository.
   * - P8
     - Three lone rings of a random draw failed signoff drc (substrate 0.505 x 0.705 um hole, width 1.975 um; n-well 36.655 x 0.52, width 1.33; n-well 3.955 x 0.515, width 0.685).
     - serious
     - The fix of P3.
     - Sweep cells ``ring_draw_*``, clean in signoff drc, and ``test_small_hole_fills_the_implant``.

3. Review of the matched rows
=============================

A review draw of 40 matched cells with a new seed found the three faults below in the landed matched rows, geometry check and install. The table gives the failing case, its severity, the fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - One finger moved by one 5 nm grid step moves the centroid of a device of two or more fingers by 2.5 nm or less, which passed the 5 nm tolerance. The 1:7 pfet_01v8 mirror (w = 1, l = 0.5, nf = 2, one row), flattened, with one reference gate moved right by one step printed "common-centroid, worst offset 2.5 nm".
     - serious
     - Every drawn coordinate is a whole number of database units, so the centroids of a group are compared exactly as fractions and must coincide. Offsets print in nm to 0.0001 nm and never as 0 unless they are 0.
     - ``test_one_reference_gate_moved_by_a_grid_step`` (that mirror in its ring, one gate moved left or right fails "worst offset 2.5 nm in x", unmoved passes) and the drawn cases ``one_of_N_fingers_one_step_left`` and ``_right`` for devices of 2, 14 and 40 fingers, which fail by 2.5, 0.3571 and 0.125 nm. ``make check-geometry`` passes all 54 sweep cells with a worst offset of 0 nm.
   * - M2
     - ``matched_pair(..., nf=2, rows=2)`` and ``nf=6, rows=2`` were refused as "cannot be centred in two rows (ABBA over BAAB needs a multiple of 4)", though AB over BA and AAABBB over BBBAAA are centred. A 1:12 mirror of nf = 3 in two rows was refused as "3 reference fingers cannot be centred", which is untrue of two rows of unequal length.
     - moderate
     - Two-row pairs take A^k B^k over B^k A^k where nf / 2 is odd and keep ABBA over BAAB where it divides. Each refusal names the row count and its reason, that the two rows are of equal length and each must hold half of each device for the centroids to agree in y. Rows of unequal length are not drawn and stay on the pending list under ``library:cells:matched_patterns``.
     - ``test_pair_two_rows_patterns``, ``test_refusal_states_the_reason`` and ``test_common_centroid`` for two-row pairs of 2, 6 and 10 fingers a side. Sweep cells ``sweep_pair_{nfet,pfet}_01v8_w1_l0p5_nf{2,6}_r2_d1``, clean in signoff drc, lvs and pex and passing the geometry check with 0 nm offset.
   * - M3
     - ``make`` installed the package editable into the machine's Python, so a clean-clone CI run in a temporary folder left ``import spinel`` pointing at that folder for every later process that did not start in the checkout.
     - moderate
     - ``make`` creates ``.venv`` inside the checkout, installs there only the packages that ``pyproject.toml`` lists, and runs every Python step from it. The package itself is never installed. Each step starts in the checkout's root, and pytest adds the root to its path.
     - ``tests/test_install.py`` (``spinel`` is imported from the checkout and the tests run in its ``.venv``).

4. Extracted netlist
====================

No finding above is covered on an extracted netlist of the whole charge pump yet, because the block has no layout beyond its two matched arrays. The primitive sweep, with both arrays, is extracted by ``signoff run signoff/primitives.toml``, which in the clean-clone CI run of commit 7c33e52 passed drc and pex on all 59 cells, lvs on the 52 cells that hold devices, and the library's eleven rows (two mirror ratios, two array ratios, seven MIM nets) at tt, ss_cold and ff_hot on the extracted netlists.
