model bench: ring impulse sensitivity from small charge kicks
* run by tb/model.py twice, with and without the kicks; the phase shift of each kick is the
* difference of the two runs' crossings, so the ring's own drift cancels
.param band = 7
.param vctrl = 1.28
.param kick_a = 0
.param kick_start_ns = 2
.param kick_period_ps = 1032
.param stop_ns = 21
.param max_step_ps = 1.7
.param vbn_v = 0.95
.param load_ff = 150

.func bit(code, k) = {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}

* supplies
vring vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vload vdd_load 0 {vdd}
vlog vdd_logic 0 {vdd_logic}

* tail bias held at the bias block's operating point at the corner
vvbn vbn 0 {vbn_v}

* controls through a real source impedance
vvctrl vctrl_src 0 {vctrl}
rvctrl vctrl_src vctrl 50
cvctrl vctrl 0 4p
ven en_src 0 {vdd_logic}
ren en_src en 1k
vband0 band0_src 0 {bit(band, 0) * vdd_logic}
vband1 band1_src 0 {bit(band, 1) * vdd_logic}
vband2 band2_src 0 {bit(band, 2) * vdd_logic}
vband3 band3_src 0 {bit(band, 3) * vdd_logic}
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
rband3 band3_src band3 1k

xring vdd vdd_logic 0 vbn vctrl band0 band1 band2 band3 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring
xbuf vdd_buf vdd_logic 0 vbn en ph0 ph4 clkout_p clkout_n outbuf
cloadp clkout_p 0 {load_ff*1f}
cloadn clkout_n 0 {load_ff*1f}

* phase multiplexer input followers, one a node, each driving one selector base
xqmux0 vdd_load ph0 mux0 0 npn13G2 Nx=1
xqmuxt0 mux0 vbn emuxt0 0 npn13G2 Nx=1
xrmuxt0 emuxt0 0 0 rppd w=1u l=8u
xqmuxb0 vdd_load mux0 emuxb0 0 npn13G2 Nx=1
cwmux0 mux0 0 3f
xqmux1 vdd_load ph1 mux1 0 npn13G2 Nx=1
xqmuxt1 mux1 vbn emuxt1 0 npn13G2 Nx=1
xrmuxt1 emuxt1 0 0 rppd w=1u l=8u
xqmuxb1 vdd_load mux1 emuxb1 0 npn13G2 Nx=1
cwmux1 mux1 0 3f
xqmux2 vdd_load ph2 mux2 0 npn13G2 Nx=1
xqmuxt2 mux2 vbn emuxt2 0 npn13G2 Nx=1
xrmuxt2 emuxt2 0 0 rppd w=1u l=8u
xqmuxb2 vdd_load mux2 emuxb2 0 npn13G2 Nx=1
cwmux2 mux2 0 3f
xqmux3 vdd_load ph3 mux3 0 npn13G2 Nx=1
xqmuxt3 mux3 vbn emuxt3 0 npn13G2 Nx=1
xrmuxt3 emuxt3 0 0 rppd w=1u l=8u
xqmuxb3 vdd_load mux3 emuxb3 0 npn13G2 Nx=1
cwmux3 mux3 0 3f
xqmux4 vdd_load ph4 mux4 0 npn13G2 Nx=1
xqmuxt4 mux4 vbn emuxt4 0 npn13G2 Nx=1
xrmuxt4 emuxt4 0 0 rppd w=1u l=8u
xqmuxb4 vdd_load mux4 emuxb0 0 npn13G2 Nx=1
cwmux4 mux4 0 3f
xqmux5 vdd_load ph5 mux5 0 npn13G2 Nx=1
xqmuxt5 mux5 vbn emuxt5 0 npn13G2 Nx=1
xrmuxt5 emuxt5 0 0 rppd w=1u l=8u
xqmuxb5 vdd_load mux5 emuxb1 0 npn13G2 Nx=1
cwmux5 mux5 0 3f
xqmux6 vdd_load ph6 mux6 0 npn13G2 Nx=1
xqmuxt6 mux6 vbn emuxt6 0 npn13G2 Nx=1
xrmuxt6 emuxt6 0 0 rppd w=1u l=8u
xqmuxb6 vdd_load mux6 emuxb2 0 npn13G2 Nx=1
cwmux6 mux6 0 3f
xqmux7 vdd_load ph7 mux7 0 npn13G2 Nx=1
xqmuxt7 mux7 vbn emuxt7 0 npn13G2 Nx=1
xrmuxt7 emuxt7 0 0 rppd w=1u l=8u
xqmuxb7 vdd_load mux7 emuxb3 0 npn13G2 Nx=1
cwmux7 mux7 0 3f

* counter clock followers on ph2 and ph6, each driving six clock bases in three biased pairs
xqcntp vdd_load ph2 cntp 0 npn13G2 Nx=1
xqcnttp cntp vbn ecnttp 0 npn13G2 Nx=1
xrcnttp ecnttp 0 0 rppd w=1u l=4u
cwcntp cntp 0 4f
xqcntn vdd_load ph6 cntn 0 npn13G2 Nx=1
xqcnttn cntn vbn ecnttn 0 npn13G2 Nx=1
xrcnttn ecnttn 0 0 rppd w=1u l=4u
cwcntn cntn 0 4f
xqclkp vdd_load cntp eclk 0 npn13G2 Nx=1 m=3
xqclkn vdd_load cntn eclk 0 npn13G2 Nx=1 m=3
xqclkt eclk vbn eclkt 0 npn13G2 Nx=1 m=3
xrclkt eclkt 0 0 rppd w=1u l=4u m=3

* start kick from the balanced operating point
ikick ph4 ph0 pulse(0 1m 10p 20p 20p 40p)

* kicks of kick_a for 10 ps, alternately differential (into ph0, out of ph4) and common mode (into
* both); the kick period is a whole number of ring periods plus 1/kick_count of one, so the kicks
* walk through the cycle
ikick_diff ph4 ph0 pulse(0 {kick_a} {kick_start_ns * 1e-9} 5p 5p 5p {2 * kick_period_ps * 1e-12})
ikick_cm0 0 ph0 pulse(0 {kick_a} {kick_start_ns * 1e-9 + kick_period_ps * 1e-12} 5p 5p 5p {2 * kick_period_ps * 1e-12})
ikick_cm4 0 ph4 pulse(0 {kick_a} {kick_start_ns * 1e-9 + kick_period_ps * 1e-12} 5p 5p 5p {2 * kick_period_ps * 1e-12})
* the sparse solver as written; the bench adds klu and repeats the pair on this solver where klu
* fails, because during gmin stepping klu reported singular matrices at nodes reached only through
* the kit's resistors and at device-internal nodes, and the stepping then lost its path
.options method=trap reltol=1e-4
.tran 0.2p {stop_ns * 1e-9} 0 {max_step_ps * 1e-12}
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)

.control
set wr_singlescale
set wr_vecnames
run
wrdata isf.dat v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
rusage all
.endc
.end
