Extracted netlists of the drawn blocks
=====================================

Magic's own finger merge
------------------------

``ext2spice merge conservative`` (and ``aggressive``) wrote each group of parallel fingers as one
finger with ``M=40``. That is ngspice's instance multiplier, whose copies share one mismatch
draw, and the line kept the first finger's junction areas only. It also merged the eight units of
each side of the Gm pair into one device. We extract with ``merge none`` and merge the fingers in
layout/merge.py, which puts the fingers into w and nf, sums the junction areas on their nets and
keeps one device for each device of the schematic.

Unnamed inner nets
------------------

Magic names a net without a label after a corner of its geometry (``w_5440_n5120#`` was the Gm
cell's tail). The gm_alone bench probes ``xgm.dp``, which such a netlist does not have, and the
merge could not tell which schematic devices a group of fingers belongs to. Both layouts now
label their inner nets on metal 3 with the schematic's names.

Binning by the total width
--------------------------

ngspice picks a merged device's model bin by its finger width (w/nf) only under
``ngbehavior=hsa``, which the kit's spinit and signoff's run header set. A hand rerun of
signoff's int1_loop deck at tt with no init file binned every merged device by its total width
and gave 85.20 deg of phase margin in place of 84.93 deg (netlist extracted from the layout,
fingers merged). That rerun also ran on several threads. Any deck run by hand on these netlists
needs ``set ngbehavior=hsa`` and ``set num_threads=1`` in its .spiceinit.
