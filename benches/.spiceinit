* ======================================================================
* .spiceinit   ngspice behaviour for every project run
* ======================================================================
* The kit's models read W as the total width over nf fingers only in this
* mode, the one signoff runs; without it another model bin loads.
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
