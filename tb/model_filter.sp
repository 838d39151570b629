model bench: loop filter element values from its ac response
* run by tb/model.py; a unit current into vcp, whose three node voltages give both time
* constants and the three capacitors
.param vbias = 1.28

vsup vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
vpre preset_src 0 0
rpre preset_src preset 1k
vpreset_src vpreset 0 {vbias}
xfilter vdd vdd_logic 0 vcp vctrl preset vpreset loop_filter

* a large resistor sets the dc level of vcp, which only the open preset switches touch
vbias bias 0 {vbias}
rbias bias vcp 100g
iac 0 vcp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 2 1e3 1e8
let f_hz = real(frequency)
let cp_re = real(v(vcp))
let cp_im = imag(v(vcp))
let nz_re = real(v(xfilter.nz))
let nz_im = imag(v(xfilter.nz))
let ctrl_re = real(v(vctrl))
let ctrl_im = imag(v(vctrl))
wrdata filter_ac.txt f_hz cp_re cp_im nz_re nz_im ctrl_re ctrl_im
.endc
.end
