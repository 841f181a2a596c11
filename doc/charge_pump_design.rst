=========================
Charge pump: design note
=========================

1. Design
=========

The charge pump is a cascoded current-steering pump of 50 uA for the DLL's loop filter. A PMOS source and its cascode deliver I_UP to node X, and an NMOS source and its cascode sink I_DN from node Y. Each current is steered to OUT or to the dummy node DUM by a pair of switches, so the sources never turn off. A two-stage unity-gain buffer holds DUM at the voltage of OUT, so X and Y do not move when a switch steers. The 2 pF loop capacitor on OUT and a 1 pF capacitor on DUM share one MIM array with its bottom plate on VSS.

The block's ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - port
     - direction
     - description
   * - VDD
     - supply
     - 1.8 V
   * - VSS
     - supply
     - ground and the only substrate tie
   * - UP
     - input
     - 1.8 V CMOS, high steers I_UP to OUT
   * - DN
     - input
     - 1.8 V CMOS, high steers I_DN from OUT
   * - IREF
     - input
     - 5 uA reference current, sunk by the block into an NMOS diode
   * - OUT
     - output
     - loop filter node, 2 pF to VSS inside the block
   * - DUM
     - output
     - dummy node, held at OUT by the buffer

The schematic is built and meets every static row of the specification at the eleven corners. Its switch drivers are first drivers only (one inverter to each complement), so the ``tran`` and ``skew`` rows, the layout and the rows on the extracted netlist are still open.

2. Circuit
==========

2.1 Sources and bias
--------------------

IREF enters a wide-swing (Sooch) reference: two NMOS fingers under a cascode, the gate of the lower finger tied to IREF at the top of the stack. The same gate drives the DN sink (20 fingers), the feed of the PMOS reference (4 fingers, 10 uA) and the feed of the PMOS cascode generator. The PMOS reference is built the same way and drives the UP source (20 fingers) and the feed of the NMOS cascode generator. Every mirror finger is 4 um (NMOS) or 8 um (PMOS) wide and 1 um long and carries 2.5 uA, and every cascode repeats its source's finger count. The cascode gates come from long diodes (NCAS from 1.5/6 um, PCAS from 3/4 um) at one finger current.

The PMOS reference runs at a fifth of the output current rather than a tenth. Its devices and the NMOS feed are the only mirror devices that the UP and DN chains do not share, so they set most of the Monte Carlo spread. The extra 5 uA is paid from the supply row, which the switch drivers leave no room to raise (section 4.2).

2.2 Switches and drivers
------------------------

The PMOS switches are two fingers of 4 by 0.15 um in the n-well at VDD, and the NMOS switches one finger of 2 by 0.15 um. No finger is wider than 4 um, because a 0.15 um poly finger of 8 um is about 2.6 kOhm, which C-only extraction leaves out. The 8 um PMOS switch drops 50.5 mV at sf_cold, inside a 52 mV budget, and takes a fifth less gate charge than 10 um.

Each input drives an inverter, which makes its complement, and a pass gate, which makes its delayed true level. A cross-coupled NAND pair per switch pair turns these into two gate signals that never release one switch before the other has closed. The UP pair's PMOS gates follow the latch through one inverter each and the DN pair's NMOS gates through two. Both pairs therefore change state on the falling edges of the same two kinds of signal, so a delay difference between the inverter and the pass gate shifts UP and DN alike and leaves the net charge. The gates of the PMOS pair cross at or under 0.30 V and those of the NMOS pair at or over 1.48 V in scratch runs at the process corners, so the current of each side never stops at an edge. The driver sizes are in ``DRIVERS`` of the sizing code.

2.3 DUM buffer
--------------

The buffer's input stage is a pair of nfet_01v8_lvt (two fingers of 10 by 1 um a side, 1.25 uA tail) beside a pair of pfet_01v8_lvt (four fingers of 10 by 1 um a side, 1.25 uA tail). Their drains are folded into one cascode branch whose sources (8 by 2 um PMOS, 4 by 2 um NMOS, two fingers each) and cascodes share the pump's bias lines. A floating class-AB control (pfet_01v8_lvt 4/0.5 and nfet_01v8 1/0.5, biased by two diode stacks of 1.25 uA) sets the output stage, a pfet_01v8_lvt of 6/1 um and an nfet_01v8 of 10/0.5 um, at 9.1 uA at tt (7.9 uA at ss_cold, 10.1 uA at ff_hot, from operating points of the schematic). Two MIM units of 14 by 14 um (403 fF each) from DUM to the output gates compensate the loop.

The output PMOS is an lvt device because a plain pfet_01v8 needs about 1.2 V of gate drive at ss_cold, which leaves no room for the control's bias stack under 1.8 V. A plain device was tried and the control's bias collapsed at the cold slow-PMOS corners (15.8% overshoot at ss_cold). An lvt output device of larger W/L was tried too, and at fs_hot its gate rose to 1.54 V, within 80 mV of the folded cascode's source. The 6/1 um device keeps that gate at or under 1.36 V.

3. Sizing as code
=================

``spinel/blocks/charge_pump/sizing.py`` measures device data with the kit's models at each corner of the specification, under the project's ngspice behaviour (``ngbehavior=hsa``), and writes ``build/charge_pump/sizing.json``, which the netlist (``spinel/blocks/charge_pump/netlist.py``) reads. ``make`` runs both. The data deck holds a unit finger of each polarity as a diode, a wide-swing stack for each candidate generator length, the switch candidates at the range ends with the PMOS body at VDD, and the buffer's input devices. From it the code takes the narrowest switch that drops at most 50 mV at 50 uA at every corner, the generator length that leaves the most margin in the worse of the source's saturation and the output cascode's at the range end, the input range of each buffer pair, and the budgets below. It refuses a switch, a generator or an input range that misses, by name.

Each device line of a primitive is written as unit fingers (``w`` of one finger, ``nf=1``, ``m`` and ``mult`` equal to the finger count). The kit shifts the threshold at a process corner by a factor that depends on the instance's ``w``, so a line of the total width shifts otherwise than the drawn fingers, which Magic extracts one by one. Written with the total width, one finger against ten of the same finger differs by 6.4% at fs_cold. ``mult`` keeps the mismatch area of the whole device. ``tests/test_spice.py`` shows a unit-finger line equal to eight separate fingers at fs, -40 C, and a total-width line more than 1% apart.

4. Budgets and simulated figures
================================

Every simulated figure below comes from one run: ``signoff run signoff/charge_pump.toml`` in the clean-clone CI run of commit 888bc76, which took 43 s. The budgets are those that the sizing code of this commit writes into its table. Sections 4.1 and 4.3 to 4.5 still give the figures of that commit, before the switch drivers moved the PMOS reference to 10 uA, the generators to one finger and the PMOS switches to 8 um. The run of the drivers' commit gives 7.50%, 7.39% and 7.33% for the three current stretch rows (sizing predicts 7.46%) and 9.69, 8.61 and 8.69 mV for the buffer offset; the rest of these sections was not run again.

4.1 Headroom
------------

The headroom at each range end is what the supply or ground leaves for the output cascode after the switch's drop and the source's drain voltage. The worst corners are shown in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - range end
     - corner
     - switch drop (mV)
     - cascode V_DS (mV)
     - cascode V_DSAT (mV)
     - margin (mV)
   * - OUT = 1.35 V, PMOS
     - ss_hot
     - 31.8
     - 186.9
     - 117.5
     - 69.4
   * - OUT = 0.45 V, NMOS
     - ss_hot
     - 40.8
     - 223.1
     - 95.9
     - 127.2

The simulated mismatch stays far inside the 1.5% design target. The largest difference of I_UP and I_DN over the range is 0.157% of their mean (sf_cold) and the largest current error 0.360% (ss_cold).

4.2 Supply current
------------------

The supply current by branch is shown in the following table. The drivers' line is the supply charge per cycle of each side's drivers into the chosen switches, simulated at every corner by the sizing code's driver deck at 625 MHz with X at 1.39 V and Y at 0.41 V, where the gates hold the most charge, and taken at the worst corner (ff_hot). The sizing code refuses a total over 150 uA. The PMOS switch gate takes 11.15 fC from off to on at ff_hot and the NMOS gate 2.16 fC (operating points of the kit's models).

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - branch
     - current (uA)
   * - UP source
     - 50
   * - IREF
     - 5
   * - PMOS reference
     - 10
   * - NMOS cascode generator
     - 2.5
   * - PMOS cascode generator
     - 2.5
   * - buffer (tails, folding sources, control bias, output at 9 uA)
     - 17.75
   * - drivers at 625 MHz, ff_hot (UP side 36.38, DN side 24.69)
     - 61.07
   * - total
     - 148.82

The ``tran`` bench measured 148.50 uA at ff_hot and OUT = 1.35 V, the worst of 33 points (``signoff run signoff/charge_pump.toml``, run of this design's commit). ``tests/test_charge_pump.py`` compares the ``tran`` figure at tt and 0.9 V with a hand sum of the idle operating point's supply current and the drivers' simulated charge at tt, within 10%. The design leaves 1.5 uA below the row on the schematic, not the 10 uA that the extracted wiring will need.

4.3 Monte Carlo of the currents
-------------------------------

The sizing code predicts the UP/DN mismatch from the devices that the two chains do not share, each at its gm/Id measured at tt and its threshold sigma from the kit's coefficient and geometry factors. The prediction and the 40-sample figures are shown in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - device
     - gate area (um2)
     - sigma of current (%)
   * - NMOS feed of the PMOS reference
     - 20
     - 1.51
   * - DN sink
     - 80
     - 0.755
   * - PMOS reference
     - 40
     - 1.359
   * - UP source
     - 160
     - 0.679
   * - UP/DN mismatch, predicted
     - 
     - 2.27 (3 sigma 6.81)

The three stretch rows read 6.87% at 0.45 V, 6.75% at 0.9 V and 6.69% at 1.35 V (the larger end of mean plus or minus 3 sigma), against 6%. The sizing code's prediction, run with NMOS fingers of 6 um and a 15 uA reference branch but the gm/Id measured for the 4 um finger, gives 5.7%. That route adds half of the NMOS mirror area and 2.5 uA, and a wider finger has a somewhat higher gm/Id, so it needs its own measurement. That choice waits for the layout, because the area row is binding and these rows are stretch rows.

4.4 Buffer offset
-----------------

The offset budget adds the input pairs' threshold spread, weighted by their transconductance, and the folding sources' current spread over the pairs' transconductance. At tt both pairs conduct over the whole range. The sizing code predicts 1.64 mV sigma from the pairs and 2.86 mV from the folding sources, 9.9 mV at 3 sigma. The 40-sample rows read 10.08 mV at 0.45 V, 9.17 mV at 0.9 V and 9.30 mV at 1.35 V against the 3 mV stretch bound, and the systematic offset is the tracking figure, at most 0.249 mV (ss_cold).

Through the plan's 65 fF of C_X + C_Y, 1 mV costs about 1.3 ps, so the systematic offset costs 0.3 ps and the random offset 13 ps at 3 sigma. The trade of the PMOS pair's area is shown in the following table. The input capacitance is 2/3 of its gate oxide (8.3 fF/um2), an upper bound, because the tail follows OUT.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25

   * - pfet_01v8_lvt area a side (um2)
     - pair sigma alone (mV)
     - gate capacitance on OUT (fF)
   * - 40 (built)
     - 3.11
     - 221
   * - 160
     - 1.55
     - 885
   * - 390
     - 0.99
     - 2158

The folding sources dominate, so a larger pair alone buys little. They would need their own bias at a long L (gm/Id near 5) to fall under 1 mV, and the cascode branch then needs more headroom than the output gate leaves at fs_hot. That redesign is left open.

4.5 Stability
-------------

The sizing code predicts a unity-gain frequency of 5.45 MHz from the pairs' gm over both Miller capacitors, an output pole of 26.4 MHz from both output devices at 9 uA on DUM, and a right-half-plane zero at 59.1 MHz, so a phase margin of about 73 degrees at tt. The ``buffer_step`` bench reads at most 8.62% overshoot (sf_hot, OUT = 0.9 V), which a second-order loop reaches at about 60 degrees, and at most 0.092 mV left over the last 100 ns of 500 ns (fs_hot, 0.45 V).

5. Rows on the schematic
========================

The worst schematic figure of each row is shown in the following table. Two items miss and are listed in ``signoff/pending`` with their figures. Each row itself stays open in ``signoff/pending`` until the layout exists.

.. list-table::
   :header-rows: 1
   :widths: 26 18 12 22 22

   * - row
     - figure
     - limit
     - worst
     - corner
   * - updn_mismatch
     - dc.mismatch_pct
     - 4 %
     - 0.157 %
     - sf_cold
   * - current_accuracy
     - dc.current_error_pct
     - 10 %
     - 0.360 %
     - ss_cold
   * - leakage
     - leak.leakage_na
     - 1 nA
     - 0.0040 nA
     - ff_hot
   * - slope_error
     - slope.slope_error_pct
     - 2 %
     - 0.014 %
     - ff_hot
   * - tracking
     - buffer.tracking_mv
     - 5 mV
     - 0.249 mV
     - ss_cold
   * - buffer_overshoot
     - buffer_step.buffer_overshoot_pct
     - 15 %
     - 8.62 %
     - sf_hot, 0.9 V
   * - buffer_ringing
     - buffer_step.buffer_ringing_mv
     - 1 mV
     - 0.092 mV
     - fs_hot, 0.45 V
   * - timing_error
     - tran.timing_error_ps
     - 10 ps
     - 16.18 ps (missed)
     - ss_hot, 0.45 V
   * - supply_current
     - tran.supply_ua
     - 150 uA
     - 148.50 uA
     - ff_hot, 1.35 V
   * - dum_step
     - tran.dum_step_mv
     - 5 mV
     - 2.26 mV
     - ss_hot, 0.45 V
   * - skew_error
     - skew.skew_error_ps
     - 10 ps
     - 41.94 ps (missed)
     - ff_hot, 1.35 V

The figures of the first seven rows come from the run named in section 4 of the earlier schematic; the last four come from ``signoff run signoff/charge_pump.toml`` on this design's commit, whose other rows were run again and still pass. The timing error misses at ss_hot only (16.18 ps at 0.45 V, 13.40 ps at 0.9 V, 7.56 ps at 1.35 V). The skew error misses at 28 of 33 points, while the equal-pulse timing error at the same points stays within 7.6 ps, so the 200 ps in which UP alone is high is the cause. Neither has been studied term by term yet.

6. Benches
==========

The benches in ``benches/charge_pump/`` feed IREF from an ideal 5 uA source and hold UP and DN at ideal levels. The ``dc`` and ``buffer`` benches ramp OUT instead of sweeping it. A DC sweep of this block falls back to gmin stepping at every point and takes about a minute a run. ``dc`` ramps at 50 mV/us, so the loop capacitor takes 0.1 uA from both currents alike, which leaves the mismatch and moves the current error by 0.2% at most. ``buffer`` ramps at 5 mV/us, where the buffer lags OUT by about 0.2 mV, which its figure keeps. ``leak`` and ``buffer_mc`` stay DC sweeps, of one corner and of three points.

``tests/test_charge_pump.py`` runs ``dc``, ``buffer``, ``leak``, ``buffer_step`` and ``slope`` on a stand-in block of behavioural sources with known currents and offsets. It covers each worst-of pick in both orders, values just past each limit, and a stand-in without its output current, which must fail. ``make mc SAMPLES=N`` runs the two Monte Carlo benches and ``tran`` at tt with N samples.

``tran`` holds OUT at each of 0.45, 0.9 and 1.35 V and pumps with 200 ps UP and DN pulses (30 ps edges) every 1.6 ns from the idle operating point. It measures cycles 6 to 10 and takes I_UP and I_DN from two operating points of the same instance, so a mismatch sample is the same part in all three. ``skew`` is the same with a 400 ps UP pulse. The tests run both on the stand-in (both signs of the charge, values just past 10 ps, 150 uA and a DUM step worst at the first or at the last edge) and run ``tran`` three times on the schematic at tt and 0.9 V: 40 cycles against the deck's own window (within 0.5 ps), the supply against the hand sum, and pulses of 240 and 200 ps in both orders against the hand charge of 2 fC (within 0.4 fC).

7. Not covered yet
==================

The following are open and listed in ``signoff/pending``.

- The timing error at ss_hot (16.18 ps) and the skew error (41.94 ps worst), with the timing error broken down by term (static mismatch, charge shared from X and Y, DUM transient, injection and feedthrough residue) at the worst corner, which is not done yet.
- The 3 sigma timing error of 40 mismatch samples (``make mc SAMPLES=40``), not run yet.
- The layout, and every row on the extracted netlist. No figure above comes from an extracted netlist.
- The faults ``up_source_half_width`` and ``no_dummy_switch``, the LEF, the Verilog-A model and its ``model_error`` row, and the datasheet.
- The Monte Carlo stretch rows of the currents (7.50% against 6%) and of the buffer offset (9.69 mV against 3 mV).
