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
     - 1.8 V CMOS, high steers I_UP to OUT; the timing error row holds with ideal 30 ps edges at the pin and misses at the ss corners when the kit's standard cells drive it (section 2.2)
   * - DN
     - input
     - 1.8 V CMOS, high steers I_DN from OUT; driven as UP
   * - IREF
     - input
     - 5 uA reference current, sunk by the block into an NMOS diode
   * - OUT
     - output
     - loop filter node, 2 pF to VSS inside the block
   * - DUM
     - output
     - dummy node, held at OUT by the buffer

The schematic is built, with its switch drivers and its start-up circuit. At the eleven corners it meets every row of the specification but ``timing_error`` and every own row but ``skew_step_error`` (section 6). The timing error row is read in steady pumping with UP and DN driven by the kit's standard cells (sky130_fd_sc_hd__inv_1 then inv_2, pulses of 200 ps at VDD/2 at the pins), and the schematic misses it at four points of the ss corners. With UP and DN from ideal sources with 30 ps edges, read in cycles 6 to 10 after a start from the idle operating point (the own row ``timing_error_ideal``), it meets 10 ps at all 33 points. Of the layout, the two matched arrays are built and signed off as sweep cells, and the steering core and the DUM buffer as sub-cells, each with the block's benches run on its extracted netlist (section 5). The extracted buffer meets its rows. The extracted steering core misses the timing error, supply current and skew error rows, in both forms of the timing error. The rest of the layout and every row on the extracted block are still open.

2. Circuit
==========

2.1 Sources and bias
--------------------

IREF enters a wide-swing (Sooch) reference: two NMOS fingers under a cascode, the gate of the lower finger tied to IREF at the top of the stack. The same gate drives the DN sink (20 fingers), the feed of the PMOS reference (4 fingers, 10 uA) and the feed of the PMOS cascode generator (2 fingers). The PMOS reference is built the same way and drives the UP source (20 fingers) and the feed of the NMOS cascode generator (2 fingers). Every mirror finger is 4 um (NMOS) or 8 um (PMOS) wide and 1 um long and carries 2.5 uA, and every cascode repeats its source's finger count. The cascode gates come from long diodes (NCAS from two 1.5/6 um fingers, PCAS from two 3/4 um fingers), one diode finger for each finger of its feed.

The NMOS sources and the PMOS sources are each one matched array (section 5), in which every finger carries its cascode. A device of one stacked finger cannot be centred there, because its source gate lies beside its cascode gate, so each generator feed has two fingers and each generator runs at 5 uA.

The PMOS reference runs at a fifth of the output current rather than a tenth. Its devices and the NMOS feed are the only mirror devices that the UP and DN chains do not share, so they set most of the Monte Carlo spread. A larger reference is paid from the supply row, which the switch drivers and the generators leave no room to raise (sections 4.2 and 4.3).

2.2 Switches and drivers
------------------------

The PMOS switches are two fingers of 4 by 0.15 um in the n-well at VDD, and the NMOS switches one finger of 2 by 0.15 um. No finger is wider than 4 um, because a 0.15 um poly finger of 8 um is about 2.6 kOhm, which C-only extraction leaves out. The 8 um PMOS switch drops 50.5 mV at sf_cold, inside a 52 mV budget, and takes a fifth less gate charge than 10 um.

Each input makes a true level A through two inverters and a complement B through a pass gate and an inverter, so A and B change at about the same time. Each switch gate follows A or B through one inverter: UPB (the OUT switch of the UP pair) from A, UPD (its DUM switch) from B, DND (the OUT switch of the DN pair) from B and DNB (its DUM switch) from A. The second inverters of the UP side have a long NMOS (0.42/0.32 um) and pass falling edges late; those of the DN side have a long PMOS (0.42/0.20 um) and pass rising edges late. So the gate that opens a switch moves after the gate that closes the other switch of its pair, and both switches conduct at the crossing (make before break). A gate that opens a switch moves on the same kind of edge at both ends of a pulse (UPD on a falling B when UP rises, UPB on a falling A when UP falls), so the late edges shift the start and the end of each current alike, and the widths of the UP and DN currents depend on the alignment of A and B rather than on the speed of either pair. The driver sizes are in ``DRIVERS`` of the sizing code.

The two paths take the pin's edge differently. Path A switches at the first inverter's threshold, while the pass gate of path B hands on the pin's own waveform, so the alignment of A and B, and with it the width of each current, follows the shape and source impedance of the edge that drives the pin. The UP and DN pins also meet unlike first stages, because each pin drives its side's second inverter through the pass gate, the long-NMOS one on UP and the long-PMOS one on DN, so an edge that moves both currents moves them by different amounts. With the cells below, every switch gate moves 15 to 20 ps later at the leading edge and 5 to 9 ps later at the trailing edge than with ideal 30 ps ramps (cycle 9 of scratch runs at ss_hot, OUT = 1.35 V). The chains are balanced on ideal 30 ps ramps. The timing error in steady pumping at ss_hot, OUT = 1.35 V, for several drives each trimmed to 200 ps at the pins, is shown in the following table, from scratch ``signoff sim`` runs of the schematic with the kit's schematic netlists of the cells (the signoff run reads 14.45 ps for the first drive with signoff's extracted cells). DN's charge wins in each.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - drive of UP and DN
     - timing error (ps)
   * - sky130_fd_sc_hd__inv_1 then inv_2
     - 14.66
   * - inv_1 then inv_1
     - 20.68
   * - inv_2 then inv_8
     - 10.69
   * - ideal source, 30 ps edges
     - 9.26
   * - ideal source, 100 ps edges
     - 8.37

The pins also load one driver unequally: from one inv_1 and inv_2 chain with equal source pulses, the DN pin's pulse comes out 2.8 ps wider than the UP pin's at ss_hot, OUT = 1.35 V, in the first trim run of ``tran`` in the signoff run on the tree of commit 0344f25. The bench trims it out, and in a scratch rerun of that deck the trimmed widths of cycle 2 read the same in cycle 110 to 0.01 ps. The timing error row therefore misses on the schematic when standard cells drive the block (section 6).

The ``gates`` bench reads where each pair's gates cross: the PMOS gates at most 0.280 V (fs_hot, OUT = 1.35 V) against the 0.3 V row and the NMOS gates at least 1.575 V (ff_hot, 0.45 V) against the 1.5 V row, in ``signoff run signoff/charge_pump.toml`` on the tree of commit efc9828.

The DN side's long PMOS was 0.42/0.30 um until the steady ``skew`` row was built. With it the NMOS pair overlapped for about 100 ps with its gates crossing near 1.78 V, and while both NMOS switches conduct, a DUM offset moves charge between OUT and DUM. A probe that held DUM high around one edge at a time at sf_cold, OUT = 0.45 V put 108 fF per volt of the 160 fF per volt of the whole cycle at the leading edge and 50 fF per volt at DN's trailing edge. In steady pumping with 400 ps UP and 200 ps DN pulses DUM swings about 8 mV, and the row read 13.9 ps at that point. Scratch runs of the schematic at that point gave 12.1 ps with 0.25 um, 9.1 ps with 0.22 um and 7.1 ps with 0.20 um (6.74 ps in the signoff run), while 0.15 um took the NMOS crossing to 1.41 V at ff_hot, under the row. Stronger DN final inverters made it worse (13.0 to 14.9 ps), and a DUM capacitor of 1.5 or 2 pF gave 10.8 and 9.1 ps, with 13.1% and 17.0% overshoot in ``buffer_step`` (9.6% at 2 pF with 16 um Miller units, for about 610 um2 more MIM). The 0.20 um device costs 140 mV of the NMOS crossing's margin and saves 0.3 uA of driver supply. Its sensitivity to wiring is measured on the extracted steering core (section 5).

Two driver designs came before this one. Inverters and skewed inverters after an inverter and a pass gate missed the timing row by the delay difference between the two paths, which changes across corners. NAND latches (a cross-coupled pair for each switch pair) met the timing row on the schematic only with a DN latch tuned to 0.52 um NMOS stacks. In scratch runs, 1 fF more on each latch net took them to 75 ps at ss_cold and 53 ps at ss_hot, because each latch event waited on the last one and the chain was as long as the pulse at ss_hot. The present drivers draw 7.5 uA less at ff_hot. In scratch runs of the schematic with 1 fF more on each of their twelve nets the timing error reaches 9.3 ps (ss_cold, 0.45 V), and with 2 fF 23.6 ps (ss_cold, 0.9 V). The late edges come from weak devices that slow with load, so the drivers are sized again on the extracted steering core (section 5).

2.3 DUM buffer
--------------

The buffer's input stage is a pair of nfet_01v8_lvt (two fingers of 10 by 1 um a side, 1.25 uA tail) beside a pair of pfet_01v8_lvt (four fingers of 10 by 1 um a side, 1.25 uA tail). Their drains are folded into one cascode branch whose sources (8 by 2 um PMOS, 4 by 2 um NMOS, two fingers each) and cascodes share the pump's bias lines. A floating class-AB control (pfet_01v8_lvt 4/0.5 and nfet_01v8 1/0.5, biased by two diode stacks of 1.25 uA) sets the output stage, a pfet_01v8_lvt of 6/1 um and an nfet_01v8 of 10/0.5 um, at 9.1 uA at tt (7.9 uA at ss_cold, 10.1 uA at ff_hot, from operating points of the schematic). Two MIM units of 14 by 14 um (403 fF each) from DUM to the output gates compensate the loop.

The output PMOS is an lvt device because a plain pfet_01v8 needs about 1.2 V of gate drive at ss_cold, which leaves no room for the control's bias stack under 1.8 V. A plain device was tried and the control's bias collapsed at the cold slow-PMOS corners (15.8% overshoot at ss_cold). An lvt output device of larger W/L was tried too, and at fs_hot its gate rose to 1.54 V, within 80 mV of the folded cascode's source. The 6/1 um device keeps that gate at or under 1.36 V.

2.4 Start-up
------------

The bias is a loop. IREF enters the NMOS reference under a cascode gated by NCAS, NCAS comes from a diode fed by the PMOS side, and the PMOS reference is fed by an NMOS device under the same NCAS. The loop therefore holds a second state in which it carries no current. Powered up from 0 without a start-up circuit (VDD, OUT and IREF's mirror ramped over 1 us, UP and DN low), the schematic ends in that state at every one of the eleven corners, with NCAS at 0.13 V, IREF's node at 1.8 V and DUM 71 to 205 mV under OUT (scratch runs of the present schematic at OUT = 0.9 V). The buffer's tails are gated from IREF's node, so the dead block still draws 40 to 120 uA, and a circuit that sensed the supply current would not see the fault.

The start-up circuit is one nfet_01v8 of 1 by 1 um, connected as a diode from IREF's node (drain and gate) into NCAS (source). While the loop is dead, NCAS stands near 0.13 V and IREF's source pulls its node towards VDD, so the diode conducts and carries IREF into the NCAS generator. NCAS then rises, the NMOS cascodes conduct, the reference takes IREF and its node falls, and the PMOS side feeds NCAS. Once started, NCAS stands above IREF's node, because the generator diode (1.5/6 um) runs at a larger overdrive than the reference finger (4/1 um) at the same 2.5 uA. The diode's source is then its highest terminal and its gate sits on its lowest, so it is off with no gate drive. A state in which it conducts for good would need IREF's node a threshold above NCAS while NCAS holds the cascodes on, so the reference would take IREF, and no such state exists. The diode draws nothing from VDD and puts no path on OUT or DUM. Its only requirement of the outside is that IREF's source reaches about a threshold above 0.13 V while the loop is dead, which the mirror of a current reference does.

The sizing code reads NCAS (the generator diode's gate) and IREF's node (the reference finger's gate) at every corner from its data deck and refuses a generator that leaves NCAS less than 0.1 V above IREF's node. The least is 0.172 V at ff_cold. ``tests/test_startup.py`` compares that figure with an operating point of the whole schematic at ff_cold, where NCAS stands 0.167 V above IREF's node (within 10%). The ``startup`` bench powers the block up from 0 and compares it with its own operating points, and ``startup_idle`` reads the diode's current once started (section 6). The ``startup_removed`` fault leaves the diode out of the sizing table and the netlist and must fail ``startup_current``.

The benches' operating points still need gmin stepping, but no longer to find the live state. ngspice's direct Newton iteration fails from its initial guess on every operating point of the block, and dynamic or true gmin stepping completes it. It fails the same way with IREF fed by an ideal source, by a pfet_01v8 mirror or with 1 MOhm on IREF's node, with 2000 iterations instead of 100, with DUM held by an ideal source, and on the bias alone with the buffer's devices removed (scratch operating points at tt, OUT = 0.9 V), so the cause is the stacked cascodes and the loop of the bias starting with every node at 0, not the buffer or the start-up diode. Before the diode, gmin stepping decided between two states and happened to find the live one. With one state left, any operating point it converges to is the state that power-up reaches, and ``startup_current`` compares the two at every corner.

3. Sizing as code
=================

``spinel/blocks/charge_pump/sizing.py`` measures device data with the kit's models at each corner of the specification, under the project's ngspice behaviour (``ngbehavior=hsa``), and writes ``build/charge_pump/sizing.json``, which the netlist (``spinel/blocks/charge_pump/netlist.py``) reads. ``make`` runs both. The data deck holds a unit finger of each polarity as a diode, a wide-swing stack for each candidate generator length, the switch candidates at the range ends with the PMOS body at VDD, and the buffer's input devices. From it the code takes the narrowest switch that drops at most 50 mV at 50 uA at every corner, the generator length that leaves the most margin in the worse of the source's saturation and the output cascode's at the range end, the input range of each buffer pair, and the budgets below. It refuses a switch, a generator or an input range that misses, by name.

Each device line of a primitive is written as unit fingers (``w`` of one finger, ``nf=1``, ``m`` and ``mult`` equal to the finger count). The kit shifts the threshold at a process corner by a factor that depends on the instance's ``w``, so a line of the total width shifts otherwise than the drawn fingers, which Magic extracts one by one. Written with the total width, one finger against ten of the same finger differs by 6.4% at fs_cold. ``mult`` keeps the mismatch area of the whole device. ``tests/test_spice.py`` shows a unit-finger line equal to eight separate fingers at fs, -40 C, and a total-width line more than 1% apart.

4. Budgets and simulated figures
================================

Every simulated figure below comes from one run unless it names another: ``signoff run signoff/charge_pump.toml`` on the tree of commit bda090b, whose spec check took 331 s. The budgets are those that the sizing code of that commit writes into its table. Sections 4.2 and 6 give the figures of ``signoff run signoff/charge_pump.toml`` on the tree of commit efc9828, with the DN side's long driver PMOS at 0.20 um and the start-up diode. The term study of section 4.6 and the timing error over mismatch of section 4.7 were made with the 0.30 um device and were not run again.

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
     - 50.5 (8 um, worst at sf_cold)
     - 192.0
     - 117.3
     - 74.7
   * - OUT = 0.45 V, NMOS
     - ss_hot
     - 40.8 (2 um, worst corner)
     - 210.5
     - 96.1
     - 114.4

The switch drop is the largest over the corners, from the sizing code's data deck; the cascode figures are those of ss_hot. The simulated mismatch stays far inside the 1.5% design target. The largest difference of I_UP and I_DN over the range is 0.158% of their mean (sf_cold) and the largest current error 0.343% (ss_cold).

4.2 Supply current
------------------

The supply current by branch is shown in the following table. The drivers' line is the supply charge per cycle of each side's drivers into the chosen switches, simulated at every corner by the sizing code's driver deck at 625 MHz with X at 1.39 V and Y at 0.41 V, where the gates hold the most charge, and taken at the worst corner (fs_hot). The sizing code refuses a total over 150 uA. The PMOS switch gate takes 11.15 fC from off to on at ff_hot and the NMOS gate 2.16 fC (operating points of the kit's models).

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
   * - NMOS cascode generator (two fingers of its feed)
     - 5
   * - PMOS cascode generator (two fingers of its feed)
     - 5
   * - buffer (tails, folding sources, control bias, output at 9 uA)
     - 17.75
   * - drivers at 625 MHz, fs_hot (UP side 35.58, DN side 17.68)
     - 53.25
   * - start-up diode once started (from IREF's node, not from VDD)
     - 0
   * - total
     - 146.00

The ``tran`` bench, in steady pumping with UP and DN from the kit's standard cells, measured 145.25 uA at ff_hot and OUT = 1.35 V, the worst of 33 points, in ``signoff run signoff/charge_pump.toml`` on the tree of commit 0344f25 (145.63 uA in cycles 6 to 10 from ideal sources on the tree of commit efc9828). The current of the cells' own rail is not counted. ``tests/test_charge_pump.py`` compares the ``tran_ideal`` figure at tt and 0.9 V with a hand sum of the idle operating point's supply current and the drivers' simulated charge at tt, within 10%. The design leaves 4.75 uA below the row on the schematic, 5.25 uA short of the 10 uA that the plan keeps for the extracted wiring. Before the arrays it left 9.0 uA, and the two-finger generator feeds took 5 uA of it. The start-up diode draws from IREF's node, not from VDD, and ``startup_idle`` reads at most 50 fA through it once started (sf_hot). The margin stays listed in ``signoff/pending`` (``checks:charge_pump:supply_margin``) until the drivers are sized again on the extracted steering core. The ``skew`` bench prints the supply of its pattern, 400 ps UP and 200 ps DN in steady pumping, which is not the row's condition: 150.48 uA at ff_hot, 1.35 V, because the buffer sources DN's mean current into DUM from VDD.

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
     - 16
     - 1.688
   * - DN sink
     - 80
     - 0.755
   * - PMOS reference
     - 32
     - 1.519
   * - UP source
     - 160
     - 0.679
   * - UP/DN mismatch, predicted
     - 
     - 2.49 (3 sigma 7.46)

The three stretch rows read 8.10% at 0.45 V, 7.98% at 0.9 V and 7.93% at 1.35 V (the larger end of mean plus or minus 3 sigma), against 6%, in the signoff run of section 4.2. The run before the arrays read 7.50%, 7.39% and 7.33% with the same devices, and 40 samples leave the 3 sigma figure uncertain by about a tenth.

The sizing code tries a PMOS reference of 4 and of 6 fingers, the even counts that the arrays centre, with the NMOS feed alike. It takes the count of least predicted spread whose supply prediction stays within the row, as shown in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - reference
     - current (uA)
     - 3 sigma predicted (%)
     - supply predicted (uA)
   * - 4 fingers
     - 10
     - 7.46
     - 146.3
   * - 6 fingers
     - 15
     - 6.34
     - 151.3

Six fingers would take the supply over the 150 uA row and still miss 6%, so the reference keeps 4 fingers.

4.4 Buffer offset
-----------------

The offset budget adds the input pairs' threshold spread, weighted by their transconductance, and the folding sources' current spread over the pairs' transconductance. At tt both pairs conduct over the whole range. The sizing code predicts 1.64 mV sigma from the pairs and 2.86 mV from the folding sources, 9.9 mV at 3 sigma. The 40-sample rows read -8.94 mV at 0.45 V, -7.96 mV at 0.9 V and -8.08 mV at 1.35 V against the 3 mV stretch bound, and the systematic offset is the tracking figure, at most 0.308 mV (ss_hot).

Through the plan's 65 fF of C_X + C_Y, 1 mV costs about 1.3 ps. The schematic shares more than that: section 4.6 reads 40 to 118 fF of charge per volt of DUM offset at ss_hot, because both switches of a pair conduct for a while at each edge and pass charge between OUT and DUM. The 40-sample timing error of section 4.7 shows the cost. The trade of the PMOS pair's area is shown in the following table. The input capacitance is 2/3 of its gate oxide (8.3 fF/um2), an upper bound, because the tail follows OUT.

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

The sizing code predicts a unity-gain frequency of 5.45 MHz from the pairs' gm over both Miller capacitors, an output pole of 26.4 MHz from both output devices at 9 uA on DUM, and a right-half-plane zero at 59.1 MHz, so a phase margin of about 73 degrees at tt. The ``buffer_step`` bench reads at most 8.62% overshoot (sf_hot, OUT = 0.9 V), which a second-order loop reaches at about 60 degrees, and at most 0.083 mV left over the last 100 ns of 500 ns (fs_hot, 0.45 V).

4.6 Timing error by term
------------------------

``make terms`` (``spinel/blocks/charge_pump/terms.py``) runs the ``tran_ideal`` deck (ideal 30 ps sources, cycles 6 to 10) on the schematic at one corner, with the kit's process section and temperature of that corner (not signoff's resistor and capacitor corners), four times at each voltage. The first run is the bench as it is. The second holds DUM at OUT by an ideal source, and the third 5 mV above it. The fourth is the second with every current halved. From these it splits the net charge per cycle into five terms:

- the static mismatch, (I_UP - I_DN) times 200 ps;
- the drivers' share, the current times the difference of the two currents' effective widths;
- the residue of charge injection and feedthrough;
- the charge shared from X and Y, the charge per mV of DUM offset times the offset before the leading edges;
- the DUM transient, which is what the buffer adds beyond its offset.

The drivers' share and the residue are told apart on the assumption that neither the width difference nor the residue depends on the current. The terms at ss_hot, the corner of the worst timing error in the signoff run, are shown in the following table, in ps of the mean current with their signs.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14

   * - term
     - 0.45 V
     - 0.9 V
     - 1.35 V
     - budget
   * - static mismatch
     - 0.20
     - -0.01
     - -0.10
     - 3.0
   * - drivers (effective widths)
     - -3.34
     - -3.77
     - -1.15
     - none
   * - injection and feedthrough residue
     - -1.38
     - -2.70
     - -7.77
     - 2.3
   * - charge shared from X and Y
     - 1.07
     - 0.73
     - 2.14
     - 2.6
   * - DUM transient
     - 0.72
     - 0.02
     - -0.49
     - 1.4
   * - sum (the full run)
     - -2.73
     - -5.72
     - -7.38
     - 10
   * - charge per volt of DUM offset (fF)
     - 117.6
     - 40.0
     - 99.8
     - 65
   * - DUM - OUT before the edges (mV)
     - 0.46
     - 0.91
     - 1.07
     - 

The table comes from ``make terms CORNER=ss_hot`` on the same commit as the signoff run. Its full run gives 7.38 ps at 1.35 V, where the signoff run's ``tran`` item (then the ideal-source deck, now ``tran_ideal``) reads 7.41 ps at the same point with the cap corner. The plan names no budget for the drivers, which it took to match; they take 1.2 to 3.8 ps here. The residue misses its budget at 1.35 V. There the PMOS switch that turns on holds about 9 fC of channel charge (1.39 V of gate drive over 8 by 0.15 um), so a few percent more of it going one way at one edge than the other way at the other edge is several picoseconds. The charge per volt of DUM offset is more than C_X + C_Y at both ends of the range, because the pair that conducts best there (NMOS at 0.45 V, PMOS at 1.35 V) joins OUT to DUM through both switches while they overlap. It has no hand check: the junction and overlap capacitances of X and Y alone would not include that path. ``tests/test_charge_pump.py`` checks the split on made-up runs (each term by hand, both signs of the static and shared terms, a missing run or figure and a half run without a smaller current) and the static term against the ``dc`` bench's signed mismatch at tt and 0.9 V (2 ps per 1%, within 0.05 ps).

4.7 Timing error over mismatch
------------------------------

``make mc SAMPLES=40`` runs ``tran_ideal`` (named ``tran`` on that commit) at tt at 0.45, 0.9 and 1.35 V with 40 mismatch samples (``signoff sim signoff/charge_pump.toml tran --corner tt --samples 40 --at vout=0.45,0.9,1.35``, on the same commit). Its signed net charge per cycle, over each sample's mean current, is shown in the following table. The timing error is the absolute value of this figure, so its 3 sigma figure is the larger end of the mean plus or minus 3 sigma. The static part is (I_UP - I_DN) times 200 ps from the same samples.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 20 20

   * - OUT
     - mean (ps)
     - sigma (ps)
     - 3 sigma figure (ps)
     - sigma of the static part (ps)
   * - 0.45 V
     - -2.10
     - 8.09
     - 26.4
     - 4.69
   * - 0.9 V
     - -2.27
     - 10.61
     - 34.1
     - 4.69
   * - 1.35 V
     - -2.24
     - 14.21
     - 44.9
     - 4.69

The static part is the 2.35% sigma of the current mismatch at 2 ps per 1%, as the plan expects. The rest grows with OUT. The buffer's random offset (2.6 to 2.9 mV sigma, section 4.4), through the charge per volt of section 4.6, is the likely source; no run here separates it. If the rest is independent of the static part and comes from the offset alone, the offset costs about 2.2 ps per mV at 0.45 V and 5 ps per mV at 1.35 V, not the 1.3 ps of the plan. So the 6% current rows and the 3 mV buffer offset row, both stretch rows, bound the timing error over mismatch together. The buffer offset bounds it more at 1.35 V.

5. Layout
=========

The layout is drawn in three steps, and the first two are built. The first is the two matched arrays at the centre of the block, each drawn by ``matched_array`` from the sizing table and signed off as a sweep cell of ``signoff/primitives.toml`` in its ring (``cp_array_n`` in a substrate ring at VSS, ``cp_array_p`` in an n-well ring at VDD). Each holds its source devices on one gate line with the cascode stacked on every finger, in two rows, the second the first turned by 180 degrees. The node under each cascode is one net for each device (nr, nf, ys and ng, pr, xs and pg), joined on a met2 track, as the schematic holds it. The netlist places both arrays as the subcircuits that ``matched_array`` writes, dummies included.

The arrays are listed in the following table with the plan's estimate for the floorplan's first column, which put one row of 16 stacked NMOS fingers at 44.1 by 5.6 um and one row of 14 stacked PMOS fingers at 39.1 by 9.6 um.

.. list-table::
   :header-rows: 1
   :widths: 16 28 16 20 20

   * - array
     - stacks (each row)
     - breaks
     - array (um)
     - in its ring (um, um2)
   * - NMOS
     - NR 1, NF 2, NS 10, NG 1, 2 dummies
     - 1 a row
     - 43.79 by 11.66
     - 45.10 by 13.09, 590.3
   * - PMOS
     - PR 2, PS 10, PG 1, 2 dummies
     - 1 a row
     - 40.49 by 19.66
     - 41.85 by 21.20, 887.1

NR and NG, and PG alone, have an odd count in each row. Their lone drains face each other, or a source, across one diffusion break. Both arrays are 40 to 44 um wide, as the plan's column is, and together 31.3 um tall without rings, against the plan's 30.4 um for both arrays' two rows. The column still holds the switch pairs and drivers, which the layout's second step draws. Every centroid of both arrays, source devices and cascodes alike, lies at the array's centre with 0 nm offset in the geometry check, and both cells are clean in signoff drc, lvs and pex.

The second step draws the parts of the first column between the arrays and the buffer of the second column as sub-cells with subcircuits of their own. ``netlist.py`` writes the steering core ``cp_core`` (both switch pairs and their drivers) and the DUM buffer ``cp_buffer`` as subcircuits, and the block places them beside the arrays. The flattened block holds the same devices in the same order as before, so every figure of the schematic is unchanged. Each sub-cell is drawn by its own layout code (``core.py``, ``buffer.py``) with the router, compared in LVS with the subcircuit that ``netlist.py`` writes, and signed off in a configuration of its own. That configuration runs the block's benches with the extracted sub-cell in place of its subcircuit and the rest of the block on the schematic. ``make draw`` writes those benches into ``build/benches``, each the block's own deck with one include of the block's netlist without the sub-cell, so that signoff puts the extracted cell in its place.

The sub-cells are listed in the following table, from the clean-clone CI run of commit 80c673c.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 48

   * - cell
     - size (um)
     - devices
     - wiring
     - floorplan
   * - cp_core
     - 17.21 by 19.24
     - 28
     - 64.2 fF
     - four rings from the bottom: the DN chain's NMOS with the NMOS pair at its middle, the DN chain's PMOS, the UP chain's NMOS, the UP chain's PMOS with the PMOS pair at its middle. Y leaves at the bottom edge and X at the top edge on the pairs' axis, UP and DN enter on met2 at the left, OUT and DUM leave on met1 at the right. The DN chain is the UP chain mirrored.
   * - cp_buffer
     - 31.42 by 63.63
     - 32 and 2 MIM units
     - 312.3 fF
     - an NMOS band in a substrate ring under a PMOS band in an n-well ring, each with a routing channel in its middle, and the two Miller units above the PMOS ring. Inside the bands only met1 and met2 are used, with no via2, so a plate can lie over either band. The inputs and DUM leave at the left edge.

Both are clean in signoff drc, lvs and pex. The driver devices of ``cp_core`` use the mosfet primitive's met1-port drawing, which has no met2 and no via, and each driver net has one met2 crossing. With the default drawing the twelve driver nets held 19.90 fF of extracted wiring, and with the met1 drawing they hold 17.56 fF, because the router's via stacks cost about as much as the cells' own vias and tracks. Most of what remains lies in the devices' own contacts and gate pads, and in the sidewall coupling between neighbouring wires about 1 um apart.

The rows on the extracted sub-cells are shown in the following table beside the schematic's worst figures. The rows of ``charge_pump_core`` come from ``signoff run`` of ``signoff/charge_pump_core.toml`` and ``signoff/charge_pump.toml`` on the tree of commit 0344f25, those of ``charge_pump_buffer`` from the clean-clone CI run of commit 80c673c. ``timing_error`` is read in steady pumping with UP and DN from the kit's standard cells, ``timing_error_ideal`` in cycles 6 to 10 after a start from the idle operating point with UP and DN from ideal 30 ps sources.

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 22 22

   * - row
     - limit
     - extracted
     - schematic
     - configuration
   * - timing_error
     - 10 ps
     - 61.02 ps, ss_hot, 1.35 V (17 of 33 out)
     - 14.45 ps, ss_hot, 1.35 V (4 of 33 out)
     - charge_pump_core
   * - timing_error_ideal
     - 10 ps
     - 20.62 ps, ss_hot, 1.35 V (3 of 33 out)
     - 7.17 ps, ss_hot, 1.35 V
     - charge_pump_core
   * - supply_current
     - 150 uA
     - 163.54 uA, ff_hot, 1.35 V (27 of 33 out)
     - 145.25 uA, ff_hot, 1.35 V
     - charge_pump_core
   * - skew_error
     - 10 ps
     - 20.76 ps, ss_cold, 0.45 V (7 of 33 out)
     - 6.74 ps, sf_cold, 0.45 V
     - charge_pump_core
   * - tracking
     - 5 mV
     - 0.243 mV, ss_cold
     - 0.258 mV, tt
     - charge_pump_buffer
   * - buffer_overshoot
     - 15 %
     - 13.55 %, sf_hot, 0.9 V
     - 8.49 %, sf_hot, 0.9 V
     - charge_pump_buffer
   * - buffer_ringing
     - 1 mV
     - 0.083 mV, fs_hot, 0.45 V
     - 0.083 mV, fs_hot, 0.45 V
     - charge_pump_buffer

The extracted buffer meets its rows, with 5 points more overshoot from the wire on the output gates and the folding nodes. The extracted core misses all four of its rows. At ss_cold, OUT = 0.45 V its drivers do not complete their swings in the measured cycles: UPD peaks at 0.55 V and DNB bottoms at 0.97 V in a rerun of the ``tran`` deck of the clean-clone CI run of commit 1448f78 with the switch gates probed, so the six points where its supply holds (the ss corners) count drivers that do not switch. In steady pumping the extracted core's timing error is larger than in cycles 6 to 10: at ss_hot, OUT = 1.35 V the ideal 30 ps sources read 27.64 ps there (a scratch rerun of the signoff run's ``tran`` deck with the cells replaced by the sources), against 20.62 ps in cycles 6 to 10 and 61.02 ps with the standard cells, whose edges move the drivers' two paths apart (section 2.2). Its supply rises by the charge of the driver nets' wiring (17.6 fF, about 20 uA at 1.125 uA per fF), and the late edges of the make-before-break drivers come from weak devices that slow with that load, so the UP pair's edges move against the DN pair's.

The capacitance of X and Y that shares charge between OUT and DUM is read by the ``nodes`` bench of ``signoff/charge_pump_core.toml``. It takes the junction capacitance of every drain and source on X and Y from an operating point of the block with the extracted core (idle, OUT at 0.9 V) and adds the extracted core's wire on both nodes. The arrays' own wire on X and Y and the joins between the parts are drawn in the third step. Beside it a hand calculation takes the kit's typical junction parameters (area, sidewall and gate edge of the nshort and pshort cards, graded at each node's reverse bias) and the drawn metal of X and Y in ``cp_core`` with Magic's area and perimeter capacitance to the substrate. At tt the bench reads 77.21 fF (50.71 fF on X, 26.51 fF on Y, 6.18 fF of it wire) and the hand calculation 75.29 fF, a ratio of 1.026, against the plan's 65 fF. Over the corners it reads 69.19 to 85.38 fF (ss_cold). Most of it is the gate-edge sidewall of the cascode drains, twenty 8 um PSC fingers on X and twenty 4 um NSC fingers on Y, which no layout of these arrays can take away. ``tests/test_nodes.py`` compares the hand junction with ngspice's at one bias for each polarity (within 1%).

6. Rows on the schematic
========================

The worst schematic figure of each row is shown in the following table, from ``signoff run signoff/charge_pump.toml`` on the tree of commit efc9828 (spec 158 s on 8 cores), with the start-up diode and the DN side's 0.20 um driver PMOS. The rows of the ``tran`` bench, which now pumps steadily from the kit's standard cells, and ``timing_error_ideal`` come from ``signoff run signoff/charge_pump.toml`` on the tree of commit 0344f25 (spec 421 s on 6 cores). Two rows miss and are listed in ``signoff/pending`` with their figures. Each row itself stays open in ``signoff/pending`` until the layout exists.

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
     - 0.158 %
     - sf_cold
   * - current_accuracy
     - dc.current_error_pct
     - 10 %
     - 0.343 %
     - ss_cold
   * - leakage
     - leak.leakage_na
     - 1 nA
     - 0.0015 nA
     - ff_hot
   * - slope_error
     - slope.slope_error_pct
     - 2 %
     - 0.014 %
     - ff_hot
   * - tracking
     - buffer.tracking_mv
     - 5 mV
     - 0.258 mV
     - tt
   * - buffer_overshoot
     - buffer_step.buffer_overshoot_pct
     - 15 %
     - 8.49 %
     - sf_hot, 0.9 V
   * - buffer_ringing
     - buffer_step.buffer_ringing_mv
     - 1 mV
     - 0.083 mV
     - fs_hot, 0.45 V
   * - timing_error
     - tran.timing_error_ps
     - 10 ps
     - 14.45 ps (missed)
     - ss_hot, 1.35 V
   * - timing_error_ideal
     - tran_ideal.timing_error_ps
     - 10 ps
     - 7.17 ps
     - ss_hot, 1.35 V
   * - supply_current
     - tran.supply_ua
     - 150 uA
     - 145.25 uA
     - ff_hot, 1.35 V
   * - dum_step
     - tran.dum_step_mv
     - 5 mV
     - 0.316 mV
     - ff_hot, 1.35 V
   * - gate_cross_p
     - gates.p_cross_v
     - at most 0.3 V
     - 0.280 V
     - fs_hot, 1.35 V
   * - gate_cross_n
     - gates.n_cross_v
     - at least 1.5 V
     - 1.575 V
     - ff_hot, 0.45 V
   * - skew_error
     - skew.skew_error_ps
     - 10 ps
     - 6.74 ps
     - sf_cold, 0.45 V
   * - skew_step_error
     - skew_step.skew_step_error_ps
     - 10 ps
     - 48.52 ps (missed)
     - ss_hot, 1.35 V
   * - startup_gap
     - startup.startup_gap_mv
     - 5 mV
     - 0.038 mV
     - fs_hot, 100 us ramp
   * - startup_current
     - startup.startup_current_pct
     - 1 %
     - 0.00024 %
     - fs_cold, 100 us ramp
   * - startup_idle
     - startup_idle.startup_idle_ua
     - 1 uA
     - 5.0e-8 uA (50 fA)
     - sf_hot, 1 us ramp

The timing error in steady pumping from the standard cells misses at 4 of 33 points: 14.45 ps at ss_hot, 1.35 V, 12.36 ps at ss_hot, 0.9 V, 11.37 ps at ss_cold, 1.35 V and 11.14 ps at ss_hot, 0.45 V, with DN's charge winning at each (section 2.2). It reads 2.10 ps at best (ff_cold, 0.9 V). With ideal 30 ps sources in cycles 6 to 10 after a start from the idle operating point it passes at all 33 points, from 0.04 to 7.17 ps. In steady pumping the same ideal sources read more, 9.26 ps against 7.17 ps at ss_hot, 1.35 V in a scratch run of 120 cycles, because DUM still stands about 1 mV above OUT in cycles 6 to 10 and the charge it shares cancels part of the error. The skew error in steady pumping passes at all 33 points, from 0.01 to 6.74 ps, where it read 13.47 ps at sf_cold, 0.45 V with the 0.30 um driver PMOS (section 2.2). The same pattern measured 8 ns after it starts from the idle operating point (``skew_step_error``) misses at 29 of 33 points (best 9.16 ps at ff_cold, 0.9 V). In that time DUM first gives up a mean 6.25 uA and the skew charge on top, which the buffer answers within 16 ns only through its output stage's conductance (about 0.27 mS; the loop's unity-gain frequency is 5.45 MHz), so DUM settles tens of millivolts under OUT before the loop takes the offset back over about 100 ns. A lock holds its pattern for far longer than that, so the steady figure is the one that sets the DLL's static phase error, and the 5-cycle figure is printed and listed. Twice the output stage's width gave 30.7 ps (sf_cold, 0.45 V) and 28.7 ps (ff_hot, 1.35 V) on the 5-cycle figure in scratch runs with the earlier drivers, for 10 uA more supply than the row leaves, and Miller units of 10 um instead of 14 um changed nothing.

The start-up rows hold at every corner for both ramps and all three levels of OUT. The powered-up block differs from its operating points by at most 0.00024% in I_UP and I_DN, DUM stands within 0.038 mV of OUT 4 us after the ramp, and the diode carries at most 50 fA once started. The ``startup_removed`` fault of the same run leaves the diode out and is caught by ``startup_current`` at all 22 points (100.0%, worst 100.0038% at sf_hot, 1 us). Its ``startup`` runs read I_UP and I_DN of 1.3 nA or less after the power-up against about 50 uA in the operating points, and its netlist holds no start-up device, so the faulted block is dead because the diode is gone.

The supply of the skew pattern (``skew.skew_supply_ua``) is printed and is not a row: 150.48 uA at ff_hot, 1.35 V (section 4.2).

7. Benches
==========

The benches in ``benches/charge_pump/`` feed IREF from an ideal 5 uA source and, but for ``tran``, drive UP and DN from ideal sources. The ``dc`` and ``buffer`` benches ramp OUT instead of sweeping it. A DC sweep of this block falls back to gmin stepping at every point and takes about a minute a run. ``dc`` ramps at 50 mV/us, so the loop capacitor takes 0.1 uA from both currents alike, which leaves the mismatch and moves the current error by 0.2% at most. ``buffer`` ramps at 5 mV/us, where the buffer lags OUT by about 0.2 mV, which its figure keeps. ``leak`` and ``buffer_mc`` stay DC sweeps, of one corner and of three points.

``tests/test_charge_pump.py`` runs ``dc``, ``buffer``, ``leak``, ``buffer_step`` and ``slope`` on a stand-in block of behavioural sources with known currents and offsets. It covers each worst-of pick in both orders, values just past each limit, and a stand-in without its output current, which must fail. ``make mc SAMPLES=N`` runs the two Monte Carlo benches and ``tran_ideal`` at tt with N samples, ``tran_ideal`` at its three voltages. ``make terms CORNER=name`` runs the study of section 4.6.

``tran`` holds OUT at each of 0.45, 0.9 and 1.35 V and drives UP and DN each through sky130_fd_sc_hd__inv_1 then inv_2 on a 1.8 V rail of their own, whose current is not counted. signoff supplies the cells from their extracted layouts. Short runs of 3.8 ns trim each source's flat top until its pin is high for 200 ps at VDD/2 within 0.3 ps, at most eight times. The block then pumps every 1.6 ns for 120 cycles from the idle operating point. The deck measures cycles 101 to 120 and quits with no figure unless cycles 81 to 100 agree with them within 2% of the figure or 0.2 ps, whichever is larger, because the DUM buffer's loop settles with about 40 ns. In a scratch profile of one run at ss_hot, 1.35 V, the error of successive 10-cycle blocks rose from 12.13 ps to 14.68 ps, and 1 ps, 2 ps and 4 ps maximum steps read 14.71, 14.66 and 14.48 ps, so the deck keeps 2 ps. A point takes about 45 s. ``tran_ideal`` pumps from ideal sources with 30 ps edges and measures cycles 6 to 10. Both take I_UP and I_DN from two operating points of the same instance, so a mismatch sample is the same part in all three. ``skew_step`` is ``tran_ideal`` with a 400 ps UP pulse. ``skew`` holds the same pattern in steady pumping: its pumping operating point is taken with a bench-only current drawn out of DUM, released over the first leading edge, and the value of that current is found in three passes of the same 16 ns deck. The first draws I_DN 200 ps / 1.6 ns, the second OUT's mean current in the first pass, and the third the point where the straight line through both passes gives OUT's mean current back, since in steady pumping DUM gives up over a cycle exactly the charge that OUT takes. The first value alone leaves the skew charge out and read 9.42 ps at sf_cold, 0.45 V with the earlier drivers, against 13.91 ps after 150 cycles. ``tests/test_charge_pump.py`` compares the three-pass form at that point with 150 settling cycles of ``skew_step`` (6.74 against 7.08 ps, within 0.5 ps). A point takes about 25 s against about 90 s for 150 cycles. ``gates`` pumps as ``tran_ideal`` does and reads the block's internal gate nets UPB, UPD, DND and DNB at both edges of the last measured cycle. Each pair's two windows part halfway between the VDD/2 crossings of its OUT switch's gate (UPB falling, then rising; DND rising, then falling), so the split follows the drivers' delay: 15.109 to 15.159 ns for the PMOS pair and 15.091 to 15.136 ns for the NMOS pair in ``signoff sim signoff/charge_pump.toml gates`` on the tree of commit 63efdb8. At its split each pair must stand near its rails (the upper PMOS gate over 1.2 V, the lower NMOS gate under 0.6 V), or its figure reads the far rail and fails, and a gate that does not cross VDD/2 both ways by 15.9 ns stops the deck with no figure. The same run read the crossings of section 2.2 again, 0.280 V and 1.575 V. The tests run ``tran``, ``tran_ideal`` and ``skew`` on the stand-in (both signs of the charge, values just past 10 ps, 150 uA and a DUM step worst at the first or at the last edge). On ``tran`` alone they load either pin with 30 fF, which the trim takes out, set a slowly growing current into OUT just inside and just past the settling bound at about 0 and 30 ps, short a pin so that it never rises, and run the schematic at tt and 0.9 V with the UP pin trimmed to 240 ps against the hand charge of 2 fC (within 0.4 fC). The tests' stand-in and schematic runs take the kit's schematic netlists of the cells, since signoff's extracted copies exist only inside its runs. They run ``tran_ideal`` three times on the schematic at tt and 0.9 V: 40 cycles against the deck's own window (within 0.5 ps), the supply against the hand sum, and pulses of 240 and 200 ps in both orders against the hand charge of 2 fC (within 0.4 fC). They run ``gates`` on a stand-in whose gates cross at set levels after each edge: 0.31 V and 1.49 V, just past the rows, at the leading or the trailing edge, with the gates 150, 235 and 400 ps after the pins (the splits checked against the stand-in's edges), a stand-in one of whose pairs leaves its opening gate at mid-rail (that pair reads its far rail, the other its crossing), four whose OUT switch gate misses VDD/2 one way or both, which must give no figure, and a stand-in without DNB, which must fail.

Every transient bench prints no figure when its analysis ends before its stop time or before the end of a window, because ngspice ends an aborted transient without an error status and an ``integ`` over a window past the end reads 0. Each compares the last time point with both and quits with an error, and the ``startup`` bench also quits where an operating point carries no current. ``tests/test_bench_runs.py`` cuts each transient deck's stop time short of its first window on a stand-in and expects no figure, runs each deck whole and expects its figure, and stops ``tran`` and ``tran_ideal`` on a stand-in with a real "timestep too small". It also runs ``tran_ideal`` on the schematic at ss_cold and 1.35 V with a 0.25 ps maximum step against the deck's 2 ps step: 5.638 against 5.702 ps.

``startup`` ramps VDD, OUT and the reference of a 1:1 pfet_01v8 mirror that feeds IREF from 0 over 1 us or 100 us (the rows' ``ramp``), with UP and DN low, for three instances at OUT = 0.45, 0.9 and 1.35 V. The mirror keeps IREF's node under VDD. After 4 us more it reads DUM against OUT, then holds UP alone high for 2 us and DN alone for 2 us and compares the mean current of the second microsecond of each with the same state's operating point, which the sources' DC values give. ``startup_idle`` repeats the power-up and reads the start-up diode's drain current by its path in the schematic. ``tests/test_startup.py`` runs both on stand-in blocks: one dead after the power-up (100%), one whose start-up device draws 2.6 uA and passes the other two rows, values of 1.01 and 0.99 against each limit with the worst level first or last, stand-ins without output current or without the start-up device, and runs cut short of a window or of the stop time, which print no figure.

8. Not covered yet
==================

The following are open and listed in ``signoff/pending``.

- The timing error on the schematic with UP and DN from the kit's standard cells (14.45 ps worst, 4 of 33 points). Drivers that give both pins the same first stage take the dependence on the pin's edge away, but every such form draws 6 to 13 uA more at ff_hot on the schematic, where the row leaves 4.75 uA, so the row waits on driver supply freed elsewhere in the block (``signoff/pending``).
- The skew error 8 ns after a step of the pattern (``skew_step_error``, 48.52 ps worst), which needs a buffer loop several times faster within the supply row. The steady figure meets its row.
- The rows on the extracted steering core: 61.02 ps of timing error in steady pumping from the standard cells (20.62 ps in cycles 6 to 10 from ideal sources), 163.54 uA of supply and 20.76 ps of steady skew error (section 5). The drivers were sized on the schematic and are to be sized again on the extracted core.
- The supply's margin for wiring on the schematic: 4.75 uA under the row against the 10 uA that the plan keeps (section 4.2).
- C_X + C_Y, a stretch row at the plan's 65 fF, which reads 77.21 fF at tt before the arrays' own wire is counted (section 5).
- The layout of the whole block: the generators, the start-up diode, the capacitors over devices, the routing between the parts, and every row on the extracted block. ``startup_idle`` reads the diode by its schematic path, which an extracted netlist renumbers.
- The fault ``no_dummy_switch``, the LEF, the Verilog-A model and its ``model_error`` row, and the datasheet.
- The Monte Carlo stretch rows of the currents (8.10% against 6%) and of the buffer offset (11.17 mV against 3 mV), which together set the timing error over mismatch (section 4.7). ngspice draws each device's mismatch in netlist order, so the start-up diode is placed last. Placed before the switches, it gave every later device other samples, and the buffer offset rows read 8.48, 7.56 and 7.57 mV instead, which shows how loosely 40 samples fix a 3 sigma figure.
