=========================
Charge pump: design note
=========================

1. Design
=========

The charge pump is a cascoded current-steering pump of 50 uA. Each current is steered to OUT or to the dummy node DUM, and a two-stage unity-gain buffer holds DUM at the voltage of OUT so that the source nodes do not move when a switch steers. The sizing code, netlist, benches and layout are not built yet, and every row of the specification stands in ``signoff/pending``.

2. DUM buffer requirements
==========================

The buffer must meet the following rules in addition to the tracking and output-current rules of the plan. They come from the second review of the plan and will be held by rows of the charge pump configuration once the buffer is built.

2.1 Random offset
-----------------

The buffer's offset is budgeted as the systematic offset plus 3 sigma of its random offset, taken together, inside the 10 ps timing budget. The charge shared per cycle is (C_X + C_Y) times V(DUM) - V(OUT), so with about 65 fF on the source nodes 1 mV costs about 1.3 ps at 50 uA. The input pairs are sized by area for this budget from the kit's mismatch coefficients. A Monte Carlo row reads the signed V(DUM) - V(OUT) at OUT = 0.45, 0.9 and 1.35 V.

2.2 Stability
-------------

Every bench that starts from an operating point can miss an unstable buffer, because the operating point of an oscillating loop still exists and a 16 ns run covers only part of a slow oscillation. A step bench therefore drives the buffer from a step at OUT and watches DUM for several hundred ns, in all four UP/DN states, at every corner and across the OUT range. Its rows limit the overshoot and the ringing that remains at the end of the run.
