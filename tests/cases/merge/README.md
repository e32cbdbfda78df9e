# Finger merging

Small flat netlists in the form that Magic's ext2spice writes with `merge none`, and the
schematics they are merged against, for `layout/merge.py`.

| Files | Content | Expected |
|---|---|---|
| pair.magic.spice, pair.spice | two matched units (xa1, xa2) drawn as four fingers of w = 5, one of them turned, a load of two fingers, two shorted dummies, a MIM capacitor and three wiring capacitors | xa1 w = 10, nf = 2, ad 9, pd 18, as 6, ps 12 (out is the drain of X0 and the source of X1); xa2 ad 1.75, pd 3.5, as 1.25, ps 2.5; xload w = 4, ad 0.58, as 1.16; the dummies one device X6 of w = 10; the capacitor kept as written, and the wiring kept, sorted by its nets and numbered afresh |
| lengths.magic.spice, lengths.spice | two loads on the same nets, l = 2 and l = 1, each of two fingers | two devices, xlong and xshort, each w = 4, nf = 2 |
| crossed.magic.spice | pair with the last finger's drain on vdd | three fingers that cannot make two units stay one device X0 (w = 15, nf = 3) and X3 stays apart |
| garbled_width.magic.spice | pair with a width of 2u5 | refused |
| garbled_capacitor.magic.spice | pair with a capacitance of 0.125q | refused |
| multiplied.magic.spice | pair with M=2 on a finger, as Magic's own merge writes it | refused |
| pair_extra_port.spice | pair's schematic with a port bias that the layout lacks | refused |
