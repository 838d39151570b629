model bench: ring noise currents at one bias point of the cycle
* run by tb/model.py at points of half a cycle taken from the unkicked run; every ring node is held
* at its value there, so each .noise reads the short-circuit noise current of the ph0 - ph4 pair
.param band = 7
.param vctrl = 1.28
.param vph0 = 1.9
.param vph1 = 1.9
.param vph2 = 1.9
.param vph3 = 1.9
.param vph4 = 1.9
.param vph5 = 1.9
.param vph6 = 1.9
.param vph7 = 1.9
.param vbn_v = 0.95
.param load_ff = 150

.func bit(code, k) = {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}

* supplies
vring vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vload vdd_load 0 {vdd}
vlog vdd_logic 0 {vdd_logic}

* tail bias held at the bias block's operating point at the corner
* with the bias block itself on vbn the operating point failed at slow (trouble with its ptat core),
* so its own noise on vbn is left out here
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

* ring nodes held through noiseless 1 ohm senses
vhold0 hold0 0 dc {vph0} ac 1
rsense0 hold0 ph0 1 noisy=0
vhold1 hold1 0 {vph1}
rsense1 hold1 ph1 1 noisy=0
vhold2 hold2 0 {vph2}
rsense2 hold2 ph2 1 noisy=0
vhold3 hold3 0 {vph3}
rsense3 hold3 ph3 1 noisy=0
vhold4 hold4 0 {vph4}
rsense4 hold4 ph4 1 noisy=0
vhold5 hold5 0 {vph5}
rsense5 hold5 ph5 1 noisy=0
vhold6 hold6 0 {vph6}
rsense6 hold6 ph6 1 noisy=0
vhold7 hold7 0 {vph7}
rsense7 hold7 ph7 1 noisy=0

* differential and common-mode parts of the currents into ph0 and ph4, in volts per ampere
bdiff diff 0 v = (v(hold0) - v(ph0) - v(hold4) + v(ph4)) / 2
bcommon common 0 v = (v(hold0) - v(ph0) + v(hold4) - v(ph4)) / 2

* a ring held mid-swing can defeat every stepping method of the operating point; 1 Gohm from each
* node to ground lets gmin stepping finish, and its noise is far below the devices'. With 10 Gohm
* the tuning sink's operating point failed at slow. The plain Newton start never converges here,
* so it is skipped.
.options rshunt=1e9 noopiter

.control
set wr_singlescale
set wr_vecnames
noise v(diff) vhold0 dec 5 1e4 1e9
setplot noise1
wrdata noise_diff.txt onoise_spectrum
noise v(common) vhold0 dec 5 1e4 1e9
setplot noise3
wrdata noise_common.txt onoise_spectrum
rusage all
.endc
.end
