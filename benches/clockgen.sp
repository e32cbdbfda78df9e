clockgen timing: DAC window, non-overlap, phase widths and early phases

vdd vdd 0 {vdd}

* 20 MHz clock through 50 Ohm with 0.2 ns edges
vclk clks 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
rclk clks clk 50

* integrator reset high from 300 ns to 500 ns
vrst rsts 0 pwl(0 0 300n 0 300.2n {vdd} 500n {vdd} 500.2n 0)
rrst rsts rst 50

xdut vdd 0 clk rst ck win p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen

* loads: int2 switch gates, two comparator clock inputs, DAC steering gates
.include phase_loads.inc
cck ck 0 15f
cwin win 0 20f

.tran 50p 600n
.save v(vdd) v(clk) v(rst) v(win) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)

* KLU: the same edges for a tenth less CPU
.option klu

.control
run
let vh = mean(v(vdd))/2

* cycle from the rising edge at 210 ns
let tr = 0
let tf = 0
let trn = 0
meas tran tr when v(clk)=$&vh rise=5
meas tran tf when v(clk)=$&vh fall=5
meas tran trn when v(clk)=$&vh rise=6

* window
let wr = 0
let wf = 0
meas tran wr when v(win)=$&vh rise=1 td=$&tr
meas tran wf when v(win)=$&vh fall=1 td=$&tr

* phases in this cycle: phi1 opens after tr, phi2 from tf to past trn
let p1r = 0
let p1f = 0
let p1er = 0
let p1ef = 0
let p2r = 0
let p2f = 0
let p2er = 0
let p2ef = 0
let p2fp = 0
meas tran p2fp when v(p2)=$&vh fall=1 td=$&tr
meas tran p1r when v(p1)=$&vh rise=1 td=$&tr
meas tran p1er when v(p1e)=$&vh rise=1 td=$&tr
meas tran p1f when v(p1)=$&vh fall=1 td=$&tf
meas tran p1ef when v(p1e)=$&vh fall=1 td=$&tf
meas tran p2r when v(p2)=$&vh rise=1 td=$&tf
meas tran p2er when v(p2e)=$&vh rise=1 td=$&tf
meas tran p2f when v(p2)=$&vh fall=1 td=$&trn
meas tran p2ef when v(p2e)=$&vh fall=1 td=$&trn

* complements: a switch on pNb is off once pNb is above mid-rail
let p1bf = 0
let p1br = 0
let p2bf = 0
let p2br = 0
meas tran p1bf when v(p1b)=$&vh fall=1 td=$&tr
meas tran p1br when v(p1b)=$&vh rise=1 td=$&tf
meas tran p2bf when v(p2b)=$&vh fall=1 td=$&tf
meas tran p2br when v(p2b)=$&vh rise=1 td=$&trn

let win_ns = (wf - wr)*1e9
let win_start_ns = (wr - tr)*1e9
let gap12 = p2er - p1f
let gap12b = p2bf - p1br
let gap21 = p1er - p2fp
let gap21b = p1bf - p2br + 50e-9
let gap = gap12
if gap12b < gap
  let gap = gap12b
end
if gap21 < gap
  let gap = gap21
end
if gap21b < gap
  let gap = gap21b
end
let nonoverlap_ns = gap*1e9
let phi1_ns = (p1f - p1r)*1e9
let phi2_ns = (p2f - p2r)*1e9
let early1 = p1f - p1ef
let early2 = p2f - p2ef
let early = early1
if early2 < early
  let early = early2
end
let early_ns = early*1e9

* window while rst is high, edges of rst excluded
let win_rst_v = 0
meas tran win_rst_v max v(win) from=305n to=500n

echo "win_ns = $&win_ns"
echo "win_start_ns = $&win_start_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "phi1_ns = $&phi1_ns"
echo "phi2_ns = $&phi2_ns"
echo "early_ns = $&early_ns"
echo "win_rst_v = $&win_rst_v"
.endc

.end
