=====================
Spinel: primitives
=====================

1. Design
=========

Every primitive returns a ``Cell``: a gdstk cell, its ports (name, layer and box, labelled on metal in the top cell), its SPICE subcircuit and its declaration for the geometry check. Parameters are checked before any shape is drawn, and a bad value raises ``ValueError`` whose message starts with the parameter's name. Shapes are placed from the rule values of ``spinel/tech.py`` only.

Matched devices are drawn as one shared diffusion, the finger row. A MOSFET is the finger row of one device, and the differential pair and the current mirror are finger rows whose fingers are ordered so that the devices share a centroid.

2. Finger row
=============

2.1 Structure
-------------

``finger_row(device, w, l, pattern, devices, rail, ports, name)`` draws one diffusion with a finger for every key of ``pattern``. A key is an upper-case letter or a digit naming a device of ``devices`` (key to drain, gate and source nets), ``d`` for a dummy, or ``|`` for a diffusion break. Dummies stand only at the row's ends, and a break only between two device fingers. At a break the diffusion ends and a new one begins 0.27 um away (difftap.3), so the regions on its two sides may carry different nets. Every finger has width ``w`` and length ``l``, and the implant and threshold marker are drawn once over the whole diffusion.

The row is built upwards in the following order.

=====================  ===============================================================
height                 contents
=====================  ===============================================================
below the diffusion    met1 source bus of the rail net (0.25 um gap, 0.30 um high)
diffusion, 0 to w      S/D contacts on li1 and met1, one strip a region
over the diffusion     one met2 track (0.26 um, pitch 0.40 um) for every S/D net but the rail
gate levels            one poly strap level (pitch 0.54 um) for every gate net, each with a met2 track
right of the row       one met1 join for every net that is both an S/D net and a gate net
=====================  ===============================================================

The code draws the row in named steps that share one ``Row`` record: heights and gate levels, fingers and segments, diffusion, S/D contacts and the source bus, tracks, tap columns, gate straps, joins, ports, and the devices for the netlist.

Fingers of one gate net next to each other share a poly strap. Neighbouring straps of different gate nets are on different levels, so they clear poly.2 at L = 0.15 um. Dummy gates share the lowest level whose net has no finger beside a dummy, and reach the rail through the met1 strip of the row's end region, which the wiring keeps on the rail.

2.2 Wiring
----------

Each S/D region carries one net, and each device finger lies between its device's drain and source. Of all wirings the one with the fewest regions off the rail is taken, which keeps the drain area small, and ties go first to the wiring with fewer drains beside a dummy, then to the one with the rail further left. Each diffusion between breaks is wired on its own. A pattern that no wiring serves is refused by name, for example ``ABAB`` for a pair, where the region between the first B and the second A would have to carry both DB and the common source.

2.3 Body and latch-up
---------------------

The body (B) comes from a guard ring whose tap contacts lie within 1 um of the cell's box. Where a point of the diffusion would lie more than 14.5 um from every side of that ring (Magic's LU.2 and LU.3 grow each tap contact by 14.915 um), the row is split into segments by tap columns, contacted on li1 and taken to a met1 body rail (port B). ``in_ring`` refuses a cell that leaves diffusion out of that reach.

2.4 Netlist
-----------

Each device is written once, as its fingers: W of one finger, nf = 1, m and mult equal to the finger count, and AD, AS, PD and PS of one finger from the drawn regions. The kit shifts the threshold at a process corner by a factor of the instance's W, so a line of the total width would shift otherwise than the fingers that Magic extracts one by one. mult keeps the mismatch area of the whole device. A region is shared equally by the fingers on its two sides, and its perimeter is counted as 2 (length + w). Dummy fingers of equal terminal nets are one device, written after the devices, with their gate and source on the rail.

3. MOSFET
=========

``mosfet(device, w, l, nf, dummies, name)`` is the finger row of one device with ports D, G and S, and B where tap columns are drawn. The source is the rail, the drain has one met2 track over the diffusion, and the gate one level. ``dummies`` adds that many dummy fingers at each end.

With ``ports="met1"`` (the finger row's ``port_layer``) the device is drawn for small logic, with no met2 and no via. li1 carries each S/D region and met1 covers one mcon of it, the top one of a drain and the bottom one of a source, so D lies on a short met1 strip and S on the met1 source bus. G is a 0.29 by 0.29 um met1 pad over a licon, li1 and mcon at the top of the poly, placed at the rule minimum from the diffusion. From three fingers on, a met1 bar over the gates joins the drain strips without crossing a source. The cell's name ends in ``_m1``, and AD, AS, PD and PS equal the default drawing's. The option is refused by name for a row of more than one device, a diffusion break, a gate on its own drain and a row that needs tap columns. li1 adds about 100 ohm along a 1.28 um region, so the option suits small drivers and not wide devices.

4. Matched pair and current mirror
==================================

``matched_pair(device, w, l, nf, rows, dummies, name)`` draws devices A (DA, GA, S) and B (DB, GB, S) of ``nf`` fingers each. ``current_mirror(device, w, l, ratio, nf, rows, dummies, name)`` draws a diode-connected reference R (IN, IN, S) of ``nf`` fingers and an output O (OUT, IN, S) of ``ratio`` times ``nf`` fingers. Every finger of a cell has the same width, so the ratio is set by finger counts only. The patterns are listed in the following table, before the dummies at both ends of every row are added.

=======  ====  ======================================  ==========================================
cell     rows  pattern                                 finger counts allowed
=======  ====  ======================================  ==========================================
pair     1     A^k B^2k A^k                            nf even
pair     2     A^k B^2k A^k over B^k A^2k B^k          nf a multiple of 4
pair     2     A^k B^k over B^k A^k                    nf even, nf / 2 odd
mirror   1     O^(Nn/2) R^n O^(Nn/2)                   nf even
mirror   2     as the pair, O outside R                nf and ratio x nf multiples of 4
mirror   2     R^(n/2) O^(Nn/2) over its reverse       other even nf
=======  ====  ======================================  ==========================================

Every other count is refused with its reason. In one row with uniform finger pitch, the finger positions of a pair's device would have to sum to a half-integer for an odd ``nf``. A reference run between output fingers must start and end on the common source, so the centred mirror row needs an even reference count. The two rows are of equal length, and each must hold half of each device for the centroids to agree in y, so an odd count is refused in two rows as well. Rows of unequal length, such as R O^12 over O^15 R^2 O^9 for a 1:12 mirror of three reference fingers, would centre some odd counts but are not drawn. In two rows the second row is reflected across x and placed above the first, so the gate levels of the rows face each other, and every net is joined by a met1 vertical right of both rows. Both rows' devices are written as one device each.

4.1 Matched array
-----------------

``matched_array(device, w, l, devices, rail, cascode, rows, dummies, name)`` draws several devices of one kind, W and L on the source rail ``rail``. ``devices`` maps a label to its finger count, gate and drain. With ``cascode`` (the cascode gate net) every source finger carries a cascode finger of its own in the same diffusion, and ``devices`` gives the node between them as well (count, gate, node, drain). The cascode of device X is named XC. A source finger with its cascode is called a stack below, and without a cascode a stack is one finger.

Neighbouring stacks share either a source, which every device may share, or a drain, which only two stacks of one device may share. Two stacks of one device about their drain form a unit, centred on its middle. A device with an odd count in a row has one lone stack, whose drain stands beside a diffusion break, and the lone stacks of two devices face each other across one break. A dummy beside a lone drain would be a device on that drain net, which the schematic does not hold, so dummies stand only at the rows' ends and only on the rail.

Each row is the mirror of itself about its middle (one row), or the second row is the first turned by 180 degrees (two rows). In one row the smallest device with a lone stack takes the middle, where its stack and the mirrored one form a unit. Without a cascode one device may have an odd count. Its middle finger, with its lone fingers beside it, is then a run whose ends are a source and a drain, so a break stands at each end, and each of these breaks takes the lone finger of another device. The counts that can be centred and the breaks used are given in the following table, for L devices with a lone stack in each half row (one row) or in each row (two rows).

===========  ====  ====================================  =============================
stacks       rows  counts allowed                        breaks
===========  ====  ====================================  =============================
cascoded     1     every count even                      2 x ceil((L - 1) / 2)
cascoded     2     every count even                      2 x ceil(L / 2)
one finger   2     every count even                      2 x ceil(L / 2)
one finger   1     at most one odd count, at the middle  as cascoded; with an odd count 2 x (1 + ceil((L - 1) / 2)), L counting the other devices, and 2 where L is 0
===========  ====  ====================================  =============================

A stack's source gate lies on one side of its cascode gate, so the source and cascode centroids of a device agree only over as many stacks facing one way as the other, which needs an even count. Every other refusal names its parameter and reason, as for the pair and the mirror. The netlist holds each device and each cascode as one line of unit fingers, the node between them as one net, and the dummies. The declaration lists the source devices as one matched group and the cascodes as a second. The ports are the rail, the gate nets, the cascode, the drains and the nodes, then B.

5. Via stack
============

``via_stack(bottom, top, box, name)`` draws every conducting layer from ``bottom`` to ``top`` (poly, li1, met1, met2, met3, met4) over the whole box, and between them the largest array of cuts that the box holds with the kit's spacing and the largest enclosure of each cut kept on all four sides. Its one port N lies on the top layer. A diffusion contact is refused, because it needs an implant and belongs to a device or a ring.

6. MIM array
============

``mim_array(w, l, rows, columns, nets, bottom, dummies, name)`` draws ``rows`` by ``columns`` cap_mim_m3_1 units of ``w`` by ``l`` um, with ``w`` along x, on one met3 bottom plate of net ``bottom`` (default BOT). ``nets`` names the top-plate net of every unit, either once for all units (default TOP) or as rows of names with row 0 at the bottom. Units of one net that share a side are strapped on met4. A net whose units are not all joined through shared sides is refused, because the straps run between side neighbours only. ``dummies`` adds a ring of units around the array with both plates on the bottom net. The charge pump's two capacitors are one such array, four 15.65 um units on OUT and two on DUM over a VSS plate, 49.49 by 33.0 um in all.

The ports are one met4 port for each top-plate net, in the order of first appearance, then the bottom net on met3 along the lower edge of the plate. The netlist holds one ``sky130_fd_pr__cap_mim_m3_1`` line with ``w`` and ``l`` for every unit, top plate first, and the dummies with both terminals on the bottom net.

The array is laid out from the values in the following table.

=============================  ========  =====================================================
item                           value     source
=============================  ========  =====================================================
unit side                      2 to 30   the kit's cap_mim_m3_1 device generator (wmin to wmax)
capm to capm                   0.84      capm.2a
plate past the outer capm      0.43      capm.5 + via3 + via3.5, room for one via3 row
via3 inside capm, to its edge  0.14      capm.4
via3 outside capm, to capm     0.14      capm.5
top-plate met4 strip           0.33      via3 + 2 x m4.3
=============================  ========  =====================================================

Each unit's top plate is contacted by one row and one column of via3 through the middle of its via3 lattice, each under a met4 strip, and not by a full array. Magic keeps capm on a plane of its own, so its extraction takes met4 over capm for met4 over the bottom plate (0.084 fF/um2, 4.2% of the kit's area term) and adds the fringe of every met4 edge. With met4 over the whole unit the charge pump's OUT net read 4.8% over the kit's expression at tt, and 1.2% with the cross. The dummies keep full via3 and met4 cover and reach the bottom plate through via3 rows in the plate's margin.

What extraction adds to a unit does not shrink with its size as fast as the unit does. The following table gives it for one square unit, as a share of the kit's expression at tt and at cap low. It was read from a scratch signoff extraction outside the repository, where the parasitic capacitance on the top-plate net was divided by the kit's expression. Units under about 5 um therefore read above the 5% of the library's row at cap low, although they are legal, and the sweep uses units of 6 um and more.

=======  ======  ======  ======  ======  ======  ======  ======  ======  ======
side     2       3       4       5       6       8       10      15.65   30
=======  ======  ======  ======  ======  ======  ======  ======  ======  ======
tt       6.1%    5.3%    4.0%    3.5%    2.9%    2.3%    1.8%    1.2%    0.6%
cap low  7.5%    6.4%    4.8%    4.2%    3.4%    2.6%    2.1%    1.3%    0.7%
=======  ======  ======  ======  ======  ======  ======  ======  ======  ======

An array may be placed over devices whose wiring stays on met2 and below. No via2 may come within 0.14 um of a capm (capm.8), and any met3 that is not the plate must stay 1.34 um from every capm (capm.11 in Magic's rules, which is capm.2b's 1.2 um from a plate that reaches 0.14 um past the capm). The sweep cell ``sweep_mim_over_pair_nfet_01v8_w1_l0p5_nf4_r2_d1`` holds one 7.5 by 6.2 um unit over a two-row pair in its ring.

7. Composition
==============

``Cell.place(child, x, y, rotation, mirror)`` reflects the child across the x axis if ``mirror``, rotates it counter-clockwise by 0, 90, 180 or 270 degrees, then moves it to (x, y), as GDS applies a reference. It returns the child's ports in the parent's coordinates.

``Cell.keepout`` is the drawn box grown by half the largest spacing rule of ``tech.SPACINGS`` that involves a layer the cell draws (0.19 um for an NMOS row, 0.635 um once an n-well is drawn, and 0.67 um once met3 is drawn, since any met3 may stand beside a MIM plate). Two cells whose keep-outs do not overlap meet every spacing rule of that table between them. ``Cell.place_beside(child, box, side)`` places a child so that its keep-out abuts a box on one side.

``sweep.in_ring(cell, name, kind, label, tie)`` centres a cell in the guard ring of its polarity, 0.3 um clear of its drawn shapes, and refuses it where diffusion would lie out of latch-up reach. The ring is on its own port B, or with ``tie`` on the cell's met1 port of that name (a source rail), joined by a met1 strap down to the ring, with the devices' body on that net. The charge pump's arrays lie in rings tied to VSS and VDD.

7.1 Routing
-----------

``Router(cell)`` draws Manhattan wires in a cell that is being composed. After each ``Cell.place``, ``router.obstacles(ports, child, nets)`` takes the child's metal: what is joined to a port named in ``nets`` through mcon, via, via2 or via3 is on that port's net, and all other metal is on no net. ``router.wire(net, start, end)`` draws an L from the centre of the start port along x, then along y to the centre of the end port, met1 along x and met2 along y, with a via stack at the corner and at each end whose port lies on another layer. A leg longer than 20 um, or any leg of a wire given a ``current``, goes on met3. ``router.keep_out(box, layers, reason)`` bars layers from a region, and every placed MIM top plate bars other nets' met3 within capm.11 and all via2 and via3 within capm.8 and capm.5.

Every check runs before a shape is drawn. A wire that would touch or come within spacing of another net's shape on its layer, or enter a keep-out, is refused with a ``RouteError`` (a ``ValueError``) that names its net, the other net or the keep-out, the layer, both boxes and the rule. The plain spacing rule is kept where neither shape lies within the wide-metal rule of merged metal that holds a 3 um square, and the wide rule elsewhere. Widths come from the current table below, which takes the kit's DC limits at 90 C with a margin of 4. The router searches no path, so a wire whose single corner is blocked is refused, and the caller places the cells or swaps the ends.

The current table is shown in the following table.

=========  ====================  ============  =======================
layer      limit                 signal width  supply strap (0.15 mA)
=========  ====================  ============  =======================
met1       2.8 mA/um             0.14 um       0.215 um
met2       2.8 mA/um             0.14 um       0.215 um
met3       6.8 mA/um             0.30 um       0.30 um
=========  ====================  ============  =======================

8. Declarations and the geometry check
======================================

``make`` writes ``build/geometry/CELL.json`` for every sweep cell, from the same records that write its subcircuit. Its fields are listed in the following table.

==========  ==================================================================================
field       contents
==========  ==================================================================================
cell        the cell's name
devices     name (instance path, such as 0/A), model, drain, gate, source, body, w, l, nf, ad, as, pd, ps, dummy
groups      lists of device names that must share a centroid
dummies     names of the dummy devices
rings       name, kind (substrate or nwell), net, and the devices each ring guards, by instance path for the rings of placed cells
capacitors  name, top, bottom, w and l of every MIM unit, dummies included
==========  ==================================================================================

Two devices of one model with the same gate net and the same two diffusion nets, in either order, are refused when the declaration is written, because their fingers could not be told apart.

``make check-geometry`` runs ``python -m spinel.checks.geometry --sweep build`` on every sweep cell, and ``python -m spinel.checks.geometry CELL.gds`` judges one cell with the declaration in ``../geometry/CELL.json``. The check reads the GDS with ``klayout.db`` and uses the declaration only to name things. Every position and count it judges comes from the layout. Its rules are given in the following table.

=======  ====================================================================================================
item     rule
=======  ====================================================================================================
finger   Poly over diffusion with exactly two diffusion sides. Its model comes from the implant (nsdm or psdm) and the marker (lvtn or hvtp) over the whole gate. Its gate and side nets are traced through licon, li1, mcon and the metals up to met4, and named by the labels on them.
device   Every finger fits exactly one declared device by model, gate net and both diffusion nets (drain and source in either order). The finger count equals nf, every finger is W = w / nf and L = l to 1 nm, and a declared dummy is judged like any device.
group    The centroid of a device is the mean of its finger centres. The centroids of a group, of two devices or more, coincide exactly in x and in y. Every drawn coordinate is a whole number of database units, so the centroids are compared as exact fractions, and one finger of a device of 40 moved by one 5 nm grid step fails by 0.125 nm. In a matched array the source devices are one group and the cascodes a second. A source finger and the cascode finger stacked on it are told apart by their nets, the rail and the node for the one, the node and the drain for the other.
MIM      Every capm polygon is a rectangle, and the drawn rectangles equal the declared units in number and in size, w along x and l along y, to one database unit.
ring     Each declared ring takes the closed tap polygon (one polygon with one hole) that fails it least. Its implant, the li1 and met1 closed over it, its connection to its net, the n-well around an n-well ring, and the diffusion of every device it guards inside its hole are judged as in ``make check-rings``.
=======  ====================================================================================================

The check fails, naming the item, on a declared device, group or ring not found, a finger that fits no device or more than one, and a matched group in a cell that holds no device. An unreadable or missing GDS or declaration stops it with exit code 2. A cell that declares only a ring is judged on its ring, one that declares only MIM units on its units, and a cell that declares nothing fails. ``make check-rings`` judges a sweep cell of ring kind ``none`` (a MIM array alone) only on having no tap and no diffusion. It prints one line per device, group and ring, and the worst centroid offset of the sweep. On the 1:4 mirror of the sweep it prints the following lines (ring line shortened).

.. code-block:: text

   device 0/R (nfet_01v8): 2 fingers of W 1.000 L 0.500 um, centroid (4.8250, 0.5000)
   device 0/O (nfet_01v8): 8 fingers of W 1.000 L 0.500 um, centroid (4.8250, 0.5000)
   device 0/DUMMY0 (nfet_01v8, dummy): 2 fingers of W 1.000 L 0.500 um, centroid (4.8250, 0.5000)
   group 0/R 0/O: common-centroid, worst offset 0 nm in x and 0 nm in y
   ring sweep_mirror_nfet_01v8_w1_l0p5_x4_nf2_r1_d1_ring (substrate, B): closed, connected to B, ...

The check has three known limits. Nets are told apart by their labels only, so a finger on an unlabelled net fits no device, and two separate nets that carry one label look like one net (opens and shorts are left to LVS). The centre of a finger is the centre of its gate's bounding box, which is its centroid for the rectangular gates that the generators draw. Rings are matched one at a time in declaration order, and a closed tap polygon that no ring declares is not judged.

9. Area
=======

The matched rows are compared below with the same devices drawn as separate ``mosfet`` cells, one for every run of the pattern and one for every dummy finger, side by side at the least offset that keeps every rule of ``tech.SPACINGS`` between the bounding boxes of each layer. Two NMOS cells are then 0.63 um apart in diffusion (0.74 um in lvt). The wiring that the separate cells would still need between them is not counted. Rows are the length of the diffusion, and areas those of the cells without their rings. All devices are nfet_01v8 of W = 1 um and L = 0.5 um per finger.

.. include:: matched_area.rst

The shared row is 28% (mirror) and 31% (pair) shorter. Its area gains less, because the shared row has two gate levels where each separate cell has one.

10. Library rows
================

The primitives configuration holds the library's own rows, which signoff simulates on the extracted sweep cells at tt, ss_cold and ff_hot. The figures below come from the clean-clone CI run of commit f2d7303 (``signoff run signoff/primitives.toml``, signoff 1.6c, 18 s), whose verdict was OPEN on the lvs rows of the lone rings and via stacks only.

10.1 Mirror ratio
-----------------

The ``mirror`` bench feeds 10 uA into the reference of each 1:4 mirror of the sweep (w = 1 um, l = 0.5 um, two reference and eight output fingers in one row) and holds the output at the reference's drain voltage. The two mirrors are extracted with wire resistance. The row allows 1% at every corner, and the results are given in the following table.

==================  =============  ========  ========  ========
mirror              output at tt   tt        ss_cold   ff_hot
==================  =============  ========  ========  ========
nfet_01v8           40.053 uA      0.132%    0.150%    0.123%
pfet_01v8           40.099 uA      0.248%    0.267%    0.238%
==================  =============  ========  ========  ========

The drawn finger counts give 8 / 2 x 10 uA = 40 uA. The error is the wiring's, since the same cells extracted without resistance (a scratch run outside the repository) give 40.000 uA for both.

10.2 Array ratio
----------------

The ``array`` bench feeds each of the charge pump's arrays at its finger current (2.5 uA a finger, so 10 uA into the PMOS reference and 5 uA into IREF) and biases the cascodes from long diodes of the pump's own generator size. It holds the UP source's drain X at the reference's drain PBIAS, and the DN sink's drain Y with the NMOS feed's drain at IREF. Both arrays are extracted with wire resistance. The rows allow 1% at every corner, and the results of the clean-clone CI run of commit 7c33e52 (``signoff run signoff/primitives.toml``) are given in the following table.

==============  ======================  ========  ========  ========
array           ratio                   tt        ss_cold   ff_hot
==============  ======================  ========  ========  ========
cp_array_p      PS (20) over PR (4)     0.080%    0.095%    0.071%
cp_array_n      NS (20) over NF (4)     0.135%    0.155%    0.121%
==============  ======================  ========  ========  ========

Identical stacks at equal drain voltages keep their ratio even where a device leaves saturation, so the bench also prints the drain-source voltage of every source device under its cascode, 148 to 218 mV.

10.3 MIM capacitance
--------------------

The ``mim`` bench ramps each top-plate net by 1 V in 1 us while every other port is grounded, and compares C = I x 1 us / 1 V with the kit's expression camimc wc lc + cpmimc 2 (wc + lc) per unit, wc = w + m3_dw + tol_m3 and lc likewise, from the kit's parameters at the run's corner. The row allows 5% at every corner, and the results are given in the following table.

===========================  =====  ==================  ========  ========  ========
cell                         net    reference at tt     tt        ss_cold   ff_hot
===========================  =====  ==================  ========  ========  ========
one 20 x 10 um unit          TOP    409.9 fF            1.18%     1.26%     1.71%
four 8 um units, dummies     TOP    533.0 fF            2.02%     2.19%     2.82%
ten 6 um units               A      379.7 fF            2.46%     2.76%     3.46%
ten 6 um units               B      379.7 fF            2.46%     2.76%     3.47%
charge pump array            OUT    2000.6 fF           1.03%     1.08%     1.49%
charge pump array            DUM    1000.3 fF           1.01%     1.06%     1.47%
7.5 x 6.2 um over a pair     TOP    97.5 fF             2.32%     2.55%     3.24%
===========================  =====  ==================  ========  ========  ========

Every extracted net reads above the expression, by the wiring that extraction adds. The share is largest at ff_hot, where cap low makes the kit's capacitance about 12% smaller while the extracted wiring stays the same.

10.4 Hand figures
-----------------

``make check-hand`` compares the tt runs of both benches with figures worked from the kit's files. For the charge pump's OUT net, four units of 15.65 um have wc = 15.625 um at tt, so the area term is 4 x 2.00 fF/um2 x 15.625 um x 15.625 um = 1953.1 fF and the perimeter term 4 x 0.19 fF/um x 62.5 um = 47.5 fF, 2000.6 fF in all. The bench's reference reads 2000.62 fF and the extracted net 2021.14 fF (1.03% above). The check allows 0.1% on the reference and 2% on the extracted net, so a reference without its perimeter term (2.4% low) or a factor of 2 fails. The mirror outputs must be within 1% of 40 uA. Each array's ratio at tt must lie within 1% of its finger ratio, PS over PR and NS over NF, which the check reads from the arrays' netlists, since every finger has one W, L and gate and carries the same current. The bench's own finger ratio must equal that reading, so a change of counts fails. At tt the PMOS ratio reads 5.004 and the NMOS ratio 5.007 against 5.
