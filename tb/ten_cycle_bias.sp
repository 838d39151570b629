gimbalclock ten-cycle run, bias operating point
vsup vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
ven en 0 {vdd_logic}
xbias vdd vdd_logic 0 en vbn iptat vpreset vth_lo vth_hi bias

* the pump's iptat input, a diode-connected copy of its mirror unit
xpin iptat iptat vdd vdd sg13_hv_pmos w=10u l=2u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
op
print all
.endc
.end
