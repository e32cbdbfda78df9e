* Host bias: 1.2 V over 120 kOhm of the kit's high_po, mirrored into ibias (10 uA at tt, 27 C)
* The host's resistor follows the same sheet and temperature as ours, so every I times R level
* in the readout stays put over the corners while ibias itself moves with the sheet.
vhost_bg host_bg 0 1.2
xrhost host_bg host_r 0 sky130_fd_pr__res_high_po w=1.41 l=520
vhost_sense host_r 0 0
fhost 0 ibias vhost_sense 1
rhost ibias 0 100meg
