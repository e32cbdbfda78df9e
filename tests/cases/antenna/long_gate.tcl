# A minimum nfet whose gate hangs on 200 um of metal1 with no diffusion on the net

drc off
load long_gate -silent
snap internal
set device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
getcell $device child 0 0 parent 0 0
box values -0.07um 0.3um 0.07um 200um
paint m1
catch {cellname delete (UNNAMED)}
gds write long_gate
quit -noprompt
