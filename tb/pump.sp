gimbalclock pump and filter in lock at N = 24.75
.param vctrl_lock = 1.285
.param code = 1
.param skew = 0
.param cycles = 7
.param start_hint = 0
.param max_step = 250e-12

* reference and edges
.param ref_period = 8.33333333333333e-9
.param first_edge = 4e-9
.param ref_edge = 50e-12
.param fdiv_edge = 30e-12
.param source_resistance = 500
.param hold_release = {first_edge - ref_period / 2}
.param stop = {first_edge + cycles * ref_period - 1e-9}

* the tuning loads' drains sit at about the ring outputs' mean level
.param ring_drop = 0.2

* supplies and static controls
vvss vss 0 0
vvdd vdd vss {vdd}
vvlogic vdd_logic vss {vdd_logic}
ven en_source vss {vdd_logic}
ren en_source en 1k
vcode0 code0_source vss {vdd_logic * (code - 2 * floor(code / 2))}
rcode0 code0_source code0 1k
vcode1 code1_source vss {vdd_logic * floor(code / 2)}
rcode1 code1_source code1 1k
vpreset preset_source vss 0
rpreset preset_source preset 1k

* refclk and fdiv in lock, fdiv skew seconds late
vref refclk_source vss pulse(0 {vdd_logic} {first_edge - ref_edge / 2} {ref_edge} {ref_edge}
+ {ref_period / 2 - ref_edge} {ref_period})
rref refclk_source refclk {source_resistance}
vfdiv fdiv_source vss pulse(0 {vdd_logic} {first_edge + skew - fdiv_edge / 2} {fdiv_edge} {fdiv_edge}
+ {ref_period / 2 - fdiv_edge} {ref_period})
rfdiv fdiv_source fdiv {source_resistance}
vhold hold_source vss pwl(0 {vdd_logic} {hold_release - ref_edge / 2} {vdd_logic}
+ {hold_release + ref_edge / 2} 0)
rhold hold_source hold {source_resistance}

* loop blocks, the pump's charge read between pump and filter
xbias vdd vdd_logic vss en vbn iptat vpreset vth_lo vth_hi bias
xpfd vdd_logic vss refclk fdiv hold up dn pfd
xcp vdd vdd_logic vss iptat up dn en code0 code1 vcp_pump cp
vcharge vcp_pump vcp 0
xfilter vdd vdd_logic vss vcp vctrl preset vpreset loop_filter

* the ring's tuning input: its gate follower, and the eight tuning loads on the follower's output
xloadc vdd vdd loadf vss sg13_hv_nmos w=20u l=0.45u ng=4 as=4.2p ad=3.6p ps=24.4u pd=21.6u
xloadf loadf vctrl vtune vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.52p ad=2.72p ps=9.52u pd=17.44u
xloadr vtune loads vss rppd w=1u l=37u
xloaden loads vdd vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadp ring_output vtune vdd vdd sg13_hv_pmos w=64u l=0.4u ng=16 as=21.76p ad=12.16p ps=138.88u pd=70.08u
vring_output ring_output vss {vdd - ring_drop}

* the bias block's tt operating point as a start, for the runs that find no operating point of that
* block from zero; at other corners the same start can fail, so it is a retry
.if (start_hint == 1)
.nodeset v(xbias.pg)=1.432 v(xbias.n1)=0.751 v(xbias.nb)=1.233 v(vbn)=1.031 v(xbias.vbg)=1.042
+ v(xbias.vr)=1.043 v(xbias.vrg)=1.444 v(xbias.vbc)=1.782
.endif

* the operating point holds the filter at the lock point, so its capacitors start charged
.ic v(vctrl)={vctrl_lock} v(vcp)={vctrl_lock} v(xfilter.nz)={vctrl_lock}
.options method=trap klu
.tran 10p {stop} 0 {max_step}

* start 2 divides gmin by 2 a step instead of 10. The operating point is only found by gmin stepping,
* whose path the HBTs' self-heating bends sharply, and each step size loses it at some codes and lock
* points that the other one passes
.csparam start = {start_hint}

.control
set wr_singlescale
set wr_vecnames
if start = 2
  option gminfactor=2
end
run
wrdata pump.dat v(vctrl) i(vcharge) v(up) v(dn) v(iptat)
rusage all
.endc
.end
