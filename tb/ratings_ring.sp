ratings: operating points of the ring and the output buffer with the bias block feeding vbn, enable on
* run by tb/ratings.py; the ring rests at its balanced point at each vctrl of a sweep over the control
* window, which starts each point from the last, because a lone operating point at 1.7 V found no
* solution at slow and 125 C
.param band = 7
.param vctrl_low = 0.7
.param vctrl_high = 1.7
.param vctrl_step = 0.5
.param load_ff = 150

.func bit0(code) = {code - 2*floor(code/2)}
.func bit1(code) = {floor(code/2) - 2*floor(code/4)}
.func bit2(code) = {floor(code/4) - 2*floor(code/8)}
.func bit3(code) = {floor(code/8) - 2*floor(code/16)}

* supplies and controls
vsup vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
ven en_src 0 {vdd_logic}
ren en_src en 1k
vband0 band0_src 0 {bit0(band)*vdd_logic}
vband1 band1_src 0 {bit1(band)*vdd_logic}
vband2 band2_src 0 {bit2(band)*vdd_logic}
vband3 band3_src 0 {bit3(band)*vdd_logic}
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
rband3 band3_src band3 1k
vvctrl vctrl 0 {vctrl_low}

* references, with the pump's sink held at its working level
xbias vdd vdd_logic 0 en vbn iptat vpreset vth_lo vth_hi bias
vipump iptat 0 1.2
xwin vdd vdd_logic 0 vbn vctrl vth_lo vth_hi drift_lo drift_hi window_comp

* oscillator and output
xring vdd vdd_logic 0 vbn vctrl band0 band1 band2 band3 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring
xbuf vdd vdd_logic 0 vbn en ph0 ph4 clkout_p clkout_n outbuf
cloadp clkout_p 0 {load_ff*1f}
cloadn clkout_n 0 {load_ff*1f}

* the pump bench's start for the bias core
.nodeset v(xbias.pg)=1.432 v(xbias.n1)=0.751 v(xbias.nb)=1.233 v(vbn)=1.031 v(xbias.vbg)=1.042
* the sparse solver, not klu: during gmin stepping klu reported singular matrices at nodes reached
* only through the kit's resistors and at device-internal nodes, and the stepping then lost its path
.options savecurrents
.dc vvctrl {vctrl_low} {vctrl_high} {vctrl_step}

.control
set filetype=ascii
run
write ratings.raw
listing e > ratings_listing.txt
rusage time
.endc
.end
