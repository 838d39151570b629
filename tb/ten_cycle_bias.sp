gimbalclock ten-cycle run, bias start-up time
.param t_ramp = 2e-9
.param t_stop = 400e-9

vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
vlog vdd_logic 0 pwl(0 0 {t_ramp} {vdd_logic})
ven en_drive 0 pwl(0 0 {t_ramp} {vdd_logic})
ren en_drive en 1k
xbias vdd vdd_logic 0 en vbn iptat vpreset vth_lo vth_hi bias

* the pump's iptat input, a diode-connected copy of its mirror unit
xpin iptat iptat vdd vdd sg13_hv_pmos w=10u l=2u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.tran 0.1e-9 {t_stop} 0 0.1e-9 uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata ten_cycle_bias.txt v(vbn)
.endc
.end
