gimbalclock preset and its two offsets, bias block, offset circuit and loop filter
.param t_start = 8u
.param t_settle = 2.1333u
.param t_count = 8.5333u
.param edge = 100p
.param max_step = 20n

* dn for one settling wait and one count, then up for the same, then neither for one wait, as the
* sequencer drives them; the bias block starts from the supply ramp, so no operating point is needed
.param t_dn = {t_start}
.param t_up = {t_dn + t_settle + t_count}
.param t_back = {t_up + t_settle + t_count}
.param t_stop = {t_back + t_settle}

* supplies
vsup vdd 0 pwl(0 0 2n {vdd})
vlog vdd_logic 0 pwl(0 0 2n {vdd_logic})
ven en 0 pwl(0 0 2n {vdd_logic})

xbias vdd vdd_logic 0 en vbn iptat vpreset vth_lo vth_hi bias
xpreset vdd vdd_logic 0 vbn vth_hi vpreset preset_dn preset_up vtarget preset_ref
xfilter vdd vdd_logic 0 vcp vctrl preset vtarget loop_filter

* the pump's reference diode, held at its working level; the pump is tri-stated during the preset
vipump iptat 0 1.2

* preset held from the start, and the two bits from the sequencer's flops
vpreset preset 0 pwl(0 0 2n {vdd_logic})
vdn preset_dn 0 pwl(0 0 {t_dn} 0 {t_dn + edge} {vdd_logic} {t_up} {vdd_logic} {t_up + edge} 0)
vup preset_up 0 pwl(0 0 {t_up} 0 {t_up + edge} {vdd_logic} {t_back} {vdd_logic} {t_back + edge} 0)

* gear, because trap rang on the level shifters' nodes and stopped the run at a bit change at 125 C
.options klu method=gear
.tran 1n {t_stop} 0 {max_step} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata preset.dat v(vctrl) v(vpreset) v(vtarget)
rusage time
.endc
.end
