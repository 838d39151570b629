ring with its loads, four bands at three control voltages in one run
.param first = 0
.param start_ns = 1.5
.param settle_ns = 0
.param hold_ns = 3
.param max_step_ps = 3
.param stop_ns = 0
.param vlow = 0.7
.param vmid = 1.2
.param vhigh = 1.7
.param vbn_v = 0.95
.param load_ff = 150

* after start_ns, band first + k holds for settle_ns + 3 hold_ns; vctrl visits vlow, vmid, vhigh
* in even bands and the reverse in odd ones, so a band change never moves vctrl
.func bit0(code) = {code - 2*floor(code/2)}
.func bit1(code) = {floor(code/2) - 2*floor(code/4)}
.func bit2(code) = {floor(code/4) - 2*floor(code/8)}
.func bit3(code) = {floor(code/8) - 2*floor(code/16)}
.param th = {hold_ns*1e-9}
.param tb = {(settle_ns + 3*hold_ns)*1e-9}
.param ts = {(start_ns + settle_ns)*1e-9}
.param t0 = {start_ns*1e-9}
.param tau = 50e-12
.param stop_time = {stop_ns > 0 ? stop_ns*1e-9 : t0 + 4*tb}

* supplies, separate so each block's current can be read
vring vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vload vdd_load 0 {vdd}
vlog vdd_logic 0 {vdd_logic}

* tail bias held at the bias block's operating point at the corner
vvbn vbn 0 {vbn_v}

* controls through a real source impedance
* vctrl steps are tanh edges of a behavioural source: the corners of a pwl source stopped runs
* on a time step too small
bvctrl vctrl_src 0 v = vlow
+ + (vmid - vlow)*0.5*(1 + tanh((time - ts - th)/tau)) + (vhigh - vmid)*0.5*(1 + tanh((time - ts - 2*th)/tau))
+ - (vhigh - vmid)*0.5*(1 + tanh((time - tb - ts - th)/tau)) - (vmid - vlow)*0.5*(1 + tanh((time - tb - ts - 2*th)/tau))
+ + (vmid - vlow)*0.5*(1 + tanh((time - 2*tb - ts - th)/tau)) + (vhigh - vmid)*0.5*(1 + tanh((time - 2*tb - ts - 2*th)/tau))
+ - (vhigh - vmid)*0.5*(1 + tanh((time - 3*tb - ts - th)/tau)) - (vmid - vlow)*0.5*(1 + tanh((time - 3*tb - ts - 2*th)/tau))
* a stiff source, so that vctrl itself settles well inside the 1.5 ns before a window
rvctrl vctrl_src vctrl 5
cvctrl vctrl 0 4p
ven en_src 0 {vdd_logic}
ren en_src en 1k
vband0 band0_src 0 pwl(0 {bit0(first)*vdd_logic}
+ {t0 + tb} {bit0(first)*vdd_logic} {t0 + tb + 50e-12} {bit0(first + 1)*vdd_logic}
+ {t0 + 2*tb} {bit0(first + 1)*vdd_logic} {t0 + 2*tb + 50e-12} {bit0(first + 2)*vdd_logic}
+ {t0 + 3*tb} {bit0(first + 2)*vdd_logic} {t0 + 3*tb + 50e-12} {bit0(first + 3)*vdd_logic})
vband1 band1_src 0 pwl(0 {bit1(first)*vdd_logic}
+ {t0 + tb} {bit1(first)*vdd_logic} {t0 + tb + 50e-12} {bit1(first + 1)*vdd_logic}
+ {t0 + 2*tb} {bit1(first + 1)*vdd_logic} {t0 + 2*tb + 50e-12} {bit1(first + 2)*vdd_logic}
+ {t0 + 3*tb} {bit1(first + 2)*vdd_logic} {t0 + 3*tb + 50e-12} {bit1(first + 3)*vdd_logic})
vband2 band2_src 0 pwl(0 {bit2(first)*vdd_logic}
+ {t0 + tb} {bit2(first)*vdd_logic} {t0 + tb + 50e-12} {bit2(first + 1)*vdd_logic}
+ {t0 + 2*tb} {bit2(first + 1)*vdd_logic} {t0 + 2*tb + 50e-12} {bit2(first + 2)*vdd_logic}
+ {t0 + 3*tb} {bit2(first + 2)*vdd_logic} {t0 + 3*tb + 50e-12} {bit2(first + 3)*vdd_logic})
vband3 band3_src 0 pwl(0 {bit3(first)*vdd_logic}
+ {t0 + tb} {bit3(first)*vdd_logic} {t0 + tb + 50e-12} {bit3(first + 1)*vdd_logic}
+ {t0 + 2*tb} {bit3(first + 1)*vdd_logic} {t0 + 2*tb + 50e-12} {bit3(first + 2)*vdd_logic}
+ {t0 + 3*tb} {bit3(first + 2)*vdd_logic} {t0 + 3*tb + 50e-12} {bit3(first + 3)*vdd_logic})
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

* a charge kick starts the ring from its balanced operating point, which converges at once
ikick ph4 ph0 pulse(0 1m 10p 20p 20p 40p)
* Newton tolerances above the defaults cut the iterations a time point by a tenth and moved no band
* frequency by more than 0.01%
* the sparse solver, not klu: during gmin stepping klu reported singular matrices at nodes reached
* only through the kit's resistors and at device-internal nodes, and the stepping then lost its path;
* the bench runs the transient on klu with every node held at this solver's operating point
.options method=trap reltol=3e-3 abstol=1e-9 vntol=1e-5 chgtol=1e-13
.tran 1p {stop_time} 0 {max_step_ps*1e-12}
.save v(ph0) v(ph4) v(vctrl)

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata osc.dat v(ph0) v(ph4) v(vctrl)
.endc
.end
