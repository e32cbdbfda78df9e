* Logic held in its reset state for the whole analog: cell 0 selected, integrators in reset, clock low
rclock clk 0 50
rsel0 vdd ctl_sel0 1k
rsel1 ctl_sel1 0 10k
rsel2 ctl_sel2 0 10k
rsel3 ctl_sel3 0 10k
rsel4 ctl_sel4 0 10k
rsel5 ctl_sel5 0 10k
rsel6 ctl_sel6 0 10k
rsel7 ctl_sel7 0 10k
rsel8 ctl_sel8 0 10k
rsel9 ctl_sel9 0 10k
rsel10 ctl_sel10 0 10k
rsel11 ctl_sel11 0 10k
rsel12 ctl_sel12 0 10k
rsel13 ctl_sel13 0 10k
rsel14 ctl_sel14 0 10k
rsel15 ctl_sel15 0 10k
rreset vdd ctl_rst 1k
rup qup 0 100meg
rdn qdn 0 100meg
