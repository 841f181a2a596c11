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

``finger_row(device, w, l, pattern, devices, rail, ports, name)`` draws one diffusion with a finger for every key of ``pattern``. A key is an upper-case letter or a digit naming a device of ``devices`` (key to drain, gate and source nets), or ``d`` for a dummy. Dummies stand only at the row's ends. Every finger has width ``w`` and length ``l``, and the implant and threshold marker are drawn once over the whole diffusion.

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

Each S/D region carries one net, and each device finger lies between its device's drain and source. Of all wirings the one with the fewest regions off the rail is taken, which keeps the drain area small, and ties go to the wiring with the rail further left. A pattern that no wiring serves is refused by name, for example ``ABAB`` for a pair, where the region between the first B and the second A would have to carry both DB and the common source.

2.3 Body and latch-up
---------------------

The body (B) comes from a guard ring whose tap contacts lie within 1 um of the cell's box. Where a point of the diffusion would lie more than 14.5 um from every side of that ring (Magic's LU.2 and LU.3 grow each tap contact by 14.915 um), the row is split into segments by tap columns, contacted on li1 and taken to a met1 body rail (port B). ``in_ring`` refuses a cell that leaves diffusion out of that reach.

2.4 Netlist
-----------

Each device is written once, with W the total width, nf its finger count, and AD, AS, PD and PS from the drawn regions. A region is shared equally by the fingers on its two sides, and its perimeter is counted as 2 (length + w). Dummy fingers of equal terminal nets are one device, written after the devices, with their gate and source on the rail.

3. MOSFET
=========

``mosfet(device, w, l, nf, dummies, name)`` is the finger row of one device with ports D, G and S, and B where tap columns are drawn. The source is the rail, the drain has one met2 track over the diffusion, and the gate one level. ``dummies`` adds that many dummy fingers at each end.

4. Matched pair and current mirror
==================================

``matched_pair(device, w, l, nf, rows, dummies, name)`` draws devices A (DA, GA, S) and B (DB, GB, S) of ``nf`` fingers each. ``current_mirror(device, w, l, ratio, nf, rows, dummies, name)`` draws a diode-connected reference R (IN, IN, S) of ``nf`` fingers and an output O (OUT, IN, S) of ``ratio`` times ``nf`` fingers. Every finger of a cell has the same width, so the ratio is set by finger counts only. The patterns are listed in the following table, before the dummies at both ends of every row are added.

=======  ====  ================================  ==========================================
cell     rows  pattern                           finger counts allowed
=======  ====  ================================  ==========================================
pair     1     A^k B^2k A^k                      nf even
pair     2     A^k B^2k A^k over B^k A^2k B^k    nf a multiple of 4
pair     2     A^k B^k over B^k A^k              nf even, nf / 2 odd
mirror   1     O^(Nn/2) R^n O^(Nn/2)             nf even
mirror   2     as the pair, O outside R          nf and ratio x nf multiples of 4
mirror   2     R^(n/2) O^(Nn/2) over its reverse other even nf
=======  ====  ================================  ==========================================

Every other count is refused with its reason. In one row with uniform finger pitch, the finger positions of a pair's device would have to sum to a half-integer for an odd ``nf``. A reference run between output fingers must start and end on the common source, so the centred mirror row needs an even reference count. The two rows are of equal length, and each must hold half of each device for the centroids to agree in y, so an odd count is refused in two rows as well. Rows of unequal length, such as R O^12 over O^15 R^2 O^9 for a 1:12 mirror of three reference fingers, would centre some odd counts but are not drawn. In two rows the second row is reflected across x and placed above the first, so the gate levels of the rows face each other, and every net is joined by a met1 vertical right of both rows. Both rows' devices are written as one device each.

5. Via stack
============

``via_stack(bottom, top, box, name)`` draws every conducting layer from ``bottom`` to ``top`` (poly, li1, met1, met2, met3, met4) over the whole box, and between them the largest array of cuts that the box holds with the kit's spacing and the largest enclosure of each cut kept on all four sides. Its one port N lies on the top layer. A diffusion contact is refused, because it needs an implant and belongs to a device or a ring.

6. Composition
==============

``Cell.place(child, x, y, rotation, mirror)`` reflects the child across the x axis if ``mirror``, rotates it counter-clockwise by 0, 90, 180 or 270 degrees, then moves it to (x, y), as GDS applies a reference. It returns the child's ports in the parent's coordinates.

``Cell.keepout`` is the drawn box grown by half the largest spacing rule of ``tech.SPACINGS`` that involves a layer the cell draws (0.19 um for an NMOS row, 0.635 um once an n-well is drawn). Two cells whose keep-outs do not overlap meet every spacing rule of that table between them. ``Cell.place_beside(child, box, side)`` places a child so that its keep-out abuts a box on one side.

7. Declarations and the geometry check
======================================

``make`` writes ``build/geometry/CELL.json`` for every sweep cell, from the same records that write its subcircuit. Its fields are listed in the following table.

=========  ==================================================================================
field      contents
=========  ==================================================================================
cell       the cell's name
devices    name (instance path, such as 0/A), model, drain, gate, source, body, w, l, nf, ad, as, pd, ps, dummy
groups     lists of device names that must share a centroid
dummies    names of the dummy devices
rings      name, kind (substrate or nwell), net, and the devices each ring guards, by instance path for the rings of placed cells
=========  ==================================================================================

Two devices of one model with the same gate net and the same two diffusion nets, in either order, are refused when the declaration is written, because their fingers could not be told apart.

``make check-geometry`` runs ``python -m spinel.checks.geometry --sweep build`` on every sweep cell, and ``python -m spinel.checks.geometry CELL.gds`` judges one cell with the declaration in ``../geometry/CELL.json``. The check reads the GDS with ``klayout.db`` and uses the declaration only to name things. Every position and count it judges comes from the layout. Its rules are given in the following table.

=======  ====================================================================================================
item     rule
=======  ====================================================================================================
finger   Poly over diffusion with exactly two diffusion sides. Its model comes from the implant (nsdm or psdm) and the marker (lvtn or hvtp) over the whole gate. Its gate and side nets are traced through licon, li1, mcon and the metals up to met4, and named by the labels on them.
device   Every finger fits exactly one declared device by model, gate net and both diffusion nets (drain and source in either order). The finger count equals nf, every finger is W = w / nf and L = l to 1 nm, and a declared dummy is judged like any device.
group    The centroid of a device is the mean of its finger centres. The centroids of a group coincide exactly in x and in y. Every drawn coordinate is a whole number of database units, so the centroids are compared as exact fractions, and one finger of a device of 40 moved by one 5 nm grid step fails by 0.125 nm.
ring     Each declared ring takes the closed tap polygon (one polygon with one hole) that fails it least. Its implant, the li1 and met1 closed over it, its connection to its net, the n-well around an n-well ring, and the diffusion of every device it guards inside its hole are judged as in ``make check-rings``.
=======  ====================================================================================================

The check fails, naming the item, on a declared device, group or ring not found, a finger that fits no device or more than one, and a matched group in a cell that holds no device. An unreadable or missing GDS or declaration stops it with exit code 2. A cell that declares only a ring is judged on its ring, and a cell that declares nothing fails. It prints one line per device, group and ring, and the worst centroid offset of the sweep. On the 1:4 mirror of the sweep it prints the following lines (ring line shortened).

.. code-block:: text

   device 0/R (nfet_01v8): 2 fingers of W 1.000 L 0.500 um, centroid (4.8250, 0.5000)
   device 0/O (nfet_01v8): 8 fingers of W 1.000 L 0.500 um, centroid (4.8250, 0.5000)
   device 0/DUMMY0 (nfet_01v8, dummy): 2 fingers of W 1.000 L 0.500 um, centroid (4.8250, 0.5000)
   group 0/R 0/O: common-centroid, worst offset 0 nm in x and 0 nm in y
   ring sweep_mirror_nfet_01v8_w1_l0p5_x4_nf2_r1_d1_ring (substrate, B): closed, connected to B, ...

The check has three known limits. Nets are told apart by their labels only, so a finger on an unlabelled net fits no device, and two separate nets that carry one label look like one net (opens and shorts are left to LVS). The centre of a finger is the centre of its gate's bounding box, which is its centroid for the rectangular gates that the generators draw. Rings are matched one at a time in declaration order, and a closed tap polygon that no ring declares is not judged.

8. Area
=======

The matched rows are compared below with the same devices drawn as separate ``mosfet`` cells, one for every run of the pattern and one for every dummy finger, side by side at the least offset that keeps every rule of ``tech.SPACINGS`` between the bounding boxes of each layer. Two NMOS cells are then 0.63 um apart in diffusion (0.74 um in lvt). The wiring that the separate cells would still need between them is not counted. Rows are the length of the diffusion, and areas those of the cells without their rings. All devices are nfet_01v8 of W = 1 um and L = 0.5 um per finger.

.. include:: matched_area.rst

The shared row is 28% (mirror) and 31% (pair) shorter. Its area gains less, because the shared row has two gate levels where each separate cell has one.
