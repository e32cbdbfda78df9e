Key readout: one cell converted by the whole circuit and the decision logic

.param vin=2m
.param dev=0
.param dev2=0
.param cells=1
.param cycles_allowed={abs(vin) > 1m ? 80 : abs(vin) > 0.2m ? 210 : 520}
.param t_release=725n
.param t_stop={t_release + cells * (cycles_allowed + 10) * 50n}
.csparam vdd_level={vdd}
.csparam cells_converted={cells}
.tran 0.5n {t_stop} 0 2n
* A whole-circuit run at the global reltol of 1e-4 takes 23 s of CPU a cycle, twice the time of 1e-3.
* A 2 ns step limit in place of 0.5 ns gave the same cycles within one at +-0.25 mV, tt, and
* saves about 15 % of CPU (doc/failures/decide.rst).
* KLU gave the same time points and cycles as the default solver for a third less CPU.
.option reltol=1e-3 klu

* Supply, bias and clock
vsupply vdd 0 {vdd}
.include $ROOT/benches/host.inc
vclock clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
rclock clk_src clk 50
vreset rst_src 0 pwl(0 0 110n 0 110.5n {vdd})
vstart start_src 0 pwl(0 0 210n 0 210.5n {vdd} 400n {vdd} 400.5n 0)

* Readout
xdut vdd 0 ibias clk ctl_sel0 ctl_sel1 ctl_sel2 ctl_sel3 ctl_sel4 ctl_sel5 ctl_sel6 ctl_sel7 ctl_sel8 ctl_sel9 ctl_sel10 ctl_sel11 ctl_sel12 ctl_sel13 ctl_sel14 ctl_sel15 ctl_rst qup qdn keyread d1={-dev} d2={dev} d3={dev} d4={-dev} e1={-dev2} e2={dev2} e3={dev2} e4={-dev2}
.include $ROOT/circuits/keyread.spice
.include $ROOT/circuits/column.spice
.include $ROOT/circuits/quantizer.spice

* Decision logic
abridge_in [clk rst_src start_src qup qdn] [logic_clk logic_rst_n logic_start logic_up logic_dn] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [logic_clk logic_rst_n logic_start logic_up logic_dn] [key15 key14 key13 key12 key11 key10 key9 key8 key7 key6 key5 key4 key3 key2 key1 key0 und15 und14 und13 und12 und11 und10 und9 und8 und7 und6 und5 und4 und3 und2 und1 und0 done busy dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0 drst] keyread_ctrl
.model keyread_ctrl d_cosim simulation="ivlng" sim_args=["keyread_ctrl.vvp"]
abridge_out [dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10 dsel11 dsel12 dsel13 dsel14 dsel15 drst key0 key1 busy] [ctl_sel0 ctl_sel1 ctl_sel2 ctl_sel3 ctl_sel4 ctl_sel5 ctl_sel6 ctl_sel7 ctl_sel8 ctl_sel9 ctl_sel10 ctl_sel11 ctl_sel12 ctl_sel13 ctl_sel14 ctl_sel15 ctl_rst flag_key flag_key1 flag_busy] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
cload_key flag_key 0 5f
cload_key1 flag_key1 0 5f
cload_busy flag_busy 0 5f

.control
* ngspice drops trtol to 1 wherever XSPICE devices appear, which triples the time points a cycle.
* The bridges' own edges are 0.2 ns, so the usual 7 is kept.
set xtrtol=7
save v(ctl_sel1) v(ctl_sel2) v(ctl_rst) v(flag_key) v(flag_key1) v(qup) v(qdn) v(xdut.vp) v(xdut.vn) v(xdut.vgp) v(xdut.vgn) v(xdut.y1p) v(xdut.y1n) i(vsupply)

* Conversion, stopped at the flag of the last cell converted
* A run with no flag stops ten cycles past the row's own limit, and its cycles and correct = 0 say so.
stop when v(ctl_sel1) > 1.5
run

let last = length(time) - 1
let t_end = time[last]
meas tran t_rel when v(ctl_rst) = 0.8 fall=1
let flag_v = v(ctl_sel1)[last]
let key_v = v(flag_key)[last]
let flag2_v = v(ctl_sel2)[last]
let key2_v = v(flag_key1)[last]
let t_rel2 = 0
if cells_converted gt 1
  meas tran t_rel2 when v(ctl_rst) = 0.8 fall=2
end
let bridge_cm = (v(xdut.vp) + v(xdut.vn)) / 2
let gm_cm = (v(xdut.vgp) + v(xdut.vgn)) / 2
let int1_cm = (v(xdut.y1p) + v(xdut.y1n)) / 2
let bridge_mv = (v(xdut.vp) - v(xdut.vn)) * 1000
let supply_ma = -i(vsupply) * 1000
meas tran cm_release_v find bridge_cm at=700n
meas tran gm_cm_release_v find gm_cm at=700n
meas tran int1_cm_release_v find int1_cm at=700n
meas tran vin_applied_mv avg bridge_mv from=300n to=700n
meas tran idd_ma avg supply_ma from=$&t_rel to=$&t_end
* Each side's cascodes see their own node, and the DAC's edges ride on each side, so the
* headroom takes the lower of vgp and vgn at every point, not their mean.
let gm_low = gm_cm - abs(v(xdut.vgp) - v(xdut.vgn)) / 2
meas tran gm_low_min_v min gm_low from=$&t_rel to=$&t_end

* q summed over the first cycles after release, sampled just before the logic's falling edges
let q_sum = 0
let k = 1
while k <= 12
  let t_sample = t_rel + k*50n - 2n
  if t_sample lt t_end
    meas tran q_up_k find v(qup) at=$&t_sample
    meas tran q_dn_k find v(qdn) at=$&t_sample
    let q_sum = q_sum + (q_up_k gt vdd_level/2) - (q_dn_k gt vdd_level/2)
  end
  let k = k + 1
end
print t_rel t_end flag_v key_v t_rel2 flag2_v key2_v q_sum
.endc
.end
