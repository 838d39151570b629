ring with its loads, bias and pump at one temperature end, operating point
.param temp_c = -40
.param band = 6
.param code = 1
.param vcp_v = 1.2
.param load_ff = 150
.temp {temp_c}

.func bit0(code) = {code - 2*floor(code/2)}
.func bit1(code) = {floor(code/2) - 2*floor(code/4)}
.func bit2(code) = {floor(code/4) - 2*floor(code/8)}
.func bit3(code) = {floor(code/8) - 2*floor(code/16)}

* supplies
vring vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vload vdd_load 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
ven en_src 0 {vdd_logic}
ren en_src en 1k

* bias block for the tails, vpreset and the pump's reference
xbias vdd vdd_logic 0 en vbn iptat vpreset vth_lo vth_hi bias

* pump at a fixed code, sourcing into a held vcp
vup up_src 0 {vdd_logic}
rup up_src up 1k
vdn dn_src 0 0
rdn dn_src dn 1k
vcode0 code0_src 0 {bit0(code)*vdd_logic}
rcode0 code0_src code0 1k
vcode1 code1_src 0 {bit1(code)*vdd_logic}
rcode1 code1_src code1 1k
xcp vdd vdd_logic 0 iptat up dn en code0 code1 vcp cp
vvcp vcp 0 {vcp_v}

* vctrl from vpreset as during the band search
rpreset vpreset vctrl 100
cvctrl vctrl 0 4p
vband0 band0_src 0 {bit0(band)*vdd_logic}
vband1 band1_src 0 {bit1(band)*vdd_logic}
vband2 band2_src 0 {bit2(band)*vdd_logic}
vband3 band3_src 0 {bit3(band)*vdd_logic}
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

* the sparse solver, not klu: during gmin stepping klu reported singular matrices at nodes reached
* only through the kit's resistors and at device-internal nodes, and the stepping then lost its path

.control
op
let vpreset_v = v(vpreset)
let icp_a = i(vvcp)
let vth_lo_v = v(vth_lo)
let vth_hi_v = v(vth_hi)
let vbn_v = v(vbn)
print vpreset_v icp_a vth_lo_v vth_hi_v vbn_v
.endc
.end
