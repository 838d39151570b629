bias start-up from a supply ramp with the tails of the chip on vbn
.param ramp = 2n
.param tstop = 300n
.param max_step = 20p

* supplies ramp together and en follows vdd_logic through its driver
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vbias vdd vdd_bias 0
vwin vdd vdd_win 0
vlog vdd_logic 0 pwl(0 0 {ramp} {vdd_logic})
ven en_src 0 pwl(0 0 {ramp} {vdd_logic})
ren en_src en 1k
vctrl vctrl 0 {vdd/2}
vstop stop 0 {tstop}

xbias vdd_bias vdd_logic 0 en vbn iptat vpreset vth_lo vth_hi bias
xwin vdd_win vdd_logic 0 vbn vctrl vth_lo vth_hi drift_lo drift_hi window_comp

* pump sink held at its working level
vipump iptat 0 1.2

* switching pairs above the tails, their bases one vbe below vdd
xlvl vdd vdd lvl 0 npn13G2 Nx=1
rlvl lvl 0 10k

* tails on vbn: 56 units of 0.2 mA and 31 of 0.1 mA in the prescaler, counters and converters
xtd cd vbn ed 0 npn13G2 Nx=1 m=56
xrd ed 0 0 rppd w=1u l=4u m=56
xsd ld lvl cd 0 npn13G2 Nx=1 m=56
xld vdd ld 0 rppd w=1u l=3.62u m=56
xth ch vbn eh 0 npn13G2 Nx=1 m=31
xrh eh 0 0 rppd w=1u l=8u m=31
xsh lh lvl ch 0 npn13G2 Nx=1 m=31
xlh vdd lh 0 rppd w=1u l=3.62u m=31

* ring (45 units) and output buffer (30 units) behind their enable switches, enabled
xpr vbn vdd vbr 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtr cr vbr er 0 npn13G2 Nx=1 m=45
xrr er 0 0 rppd w=1u l=4u m=45
xsr lr lvl cr 0 npn13G2 Nx=1 m=45
xlr vdd lr 0 rppd w=1u l=3.62u m=45
xpo vbn vdd vbo 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xto co vbo eo 0 npn13G2 Nx=1 m=30
xro eo 0 0 rppd w=1u l=4u m=30
xso lo lvl co 0 npn13G2 Nx=1 m=30
xlo vdd lo 0 rppd w=1u l=3.62u m=30

* collector currents, which tell a conducting hbt at any temperature
.save all @q.xbias.xq1.qnpn13g2[ic] @q.xbias.xq2a.qnpn13g2[ic] @q.xbias.xq3.qnpn13g2[ic]
+ @q.xbias.xq4.qnpn13g2[ic] @q.xbias.xqbn.qnpn13g2[ic] @q.xbias.xqbf.qnpn13g2[ic]
+ @q.xbias.xdbf.qnpn13g2[ic] @q.xwin.xqb.qnpn13g2[ic] @q.xbias.xcl_q.qnpn13g2[ic]
+ @q.xbias.xdbn.qnpn13g2[ic]

.options method=trap
.tran 20p {tstop} 0 {max_step} uic
.control
run
let n = length(time) - 1
let stop_ns = time[n] * 1e9
print stop_ns

* a run that ends before its stop time gives no figure
if stop_ns < v(stop)[0] * 1e9 - 0.01
  echo Error: the transient ended at $&stop_ns ns
  quit 1
end

* start-up time, the last time vbn lies outside 2% of its value at the stop time
let vbn_final_v = v(vbn)[n]
let outside = abs(v(vbn) - vbn_final_v) gt 0.02 * vbn_final_v
let startup_ns = vecmax(time * outside) * 1e9
let vbn_peak_v = vecmax(v(vbn))
print vbn_final_v vbn_peak_v startup_ns

* hbt terminals
let c_q1 = v(xbias.n1)
let b_q1 = v(xbias.n1)
let e_q1 = 0 * time
let c_q2 = v(xbias.c2)
let b_q2 = v(xbias.n1)
let e_q2 = v(xbias.e2)
let c_q3 = v(xbias.x3)
let b_q3 = v(xbias.x3)
let e_q3 = 0 * time
let c_q4 = v(xbias.vinp)
let b_q4 = v(xbias.vinp)
let e_q4 = 0 * time
let c_qbn = v(xbias.cbn)
let b_qbn = v(vbn)
let e_qbn = v(xbias.ebn)
let c_qbf = v(xbias.cbf)
let b_qbf = v(xbias.vbc)
let e_qbf = v(vbn)
let c_dbf = v(vdd)
let b_dbf = v(vdd)
let e_dbf = v(xbias.cbf)
let c_qb = v(xwin.cqb)
let b_qb = v(vbn)
let e_qb = v(xwin.eb)
let c_clq = v(xbias.cla)
let b_clq = v(xbias.cla)
let e_clq = 0 * time
let c_dbn = v(xbias.vbc)
let b_dbn = v(xbias.vbc)
let e_dbn = v(xbias.cbn)
let i_q1 = @q.xbias.xq1.qnpn13g2[ic]
let i_q2 = @q.xbias.xq2a.qnpn13g2[ic]
let i_q3 = @q.xbias.xq3.qnpn13g2[ic]
let i_q4 = @q.xbias.xq4.qnpn13g2[ic]
let i_qbn = @q.xbias.xqbn.qnpn13g2[ic]
let i_qbf = @q.xbias.xqbf.qnpn13g2[ic]
let i_dbf = @q.xbias.xdbf.qnpn13g2[ic]
let i_qb = @q.xwin.xqb.qnpn13g2[ic]
let i_clq = @q.xbias.xcl_q.qnpn13g2[ic]
let i_dbn = @q.xbias.xdbn.qnpn13g2[ic]

* worst case over the run, where conducting means a collector current above 1 uA
* a fixed vbe threshold would miss devices at 125 C, which carry several uA at 0.6 V
let vbe_reverse_max_v = -10
let vcb_max_v = -10
let vbe_max_v = -10
let vce_on_max_v = -10
let vce_on_min_v = 10
let vce_settled_max_v = -10
let vce_settled_min_v = 10
foreach q q1 q2 q3 q4 qbn qbf dbf qb clq dbn
  let vbe = b_{$q} - e_{$q}
  let vce = c_{$q} - e_{$q}
  let on = i_{$q} gt 1e-6
  let x = vecmax(-vbe)
  let vbe_reverse_max_v = vbe_reverse_max_v + (x - vbe_reverse_max_v) * (x gt vbe_reverse_max_v)
  let x = vecmax(c_{$q} - b_{$q})
  let vcb_max_v = vcb_max_v + (x - vcb_max_v) * (x gt vcb_max_v)
  let x = vecmax(vbe)
  let vbe_max_v = vbe_max_v + (x - vbe_max_v) * (x gt vbe_max_v)
  let x = vecmax(vce * on)
  let vce_on_max_v = vce_on_max_v + (x - vce_on_max_v) * (x gt vce_on_max_v)
  let x = vecmin(vce * on + 10 * (1 - on))
  let vce_on_min_v = vce_on_min_v + (x - vce_on_min_v) * (x lt vce_on_min_v)
  let x = vce[n]
  let vce_settled_max_v = vce_settled_max_v + (x - vce_settled_max_v) * (x gt vce_settled_max_v)
  let vce_settled_min_v = vce_settled_min_v + (x - vce_settled_min_v) * (x lt vce_settled_min_v)
end
let heating_max_k = -10
foreach node xbias.xq1.t xbias.xq2a.t xbias.xq3.t xbias.xq4.t xbias.xqbn.t xbias.xqbf.t xbias.xdbf.t xwin.xqb.t xbias.xcl_q.t xbias.xdbn.t
  let x = vecmax(v($node))
  let heating_max_k = heating_max_k + (x - heating_max_k) * (x gt heating_max_k)
end
print vbe_reverse_max_v vcb_max_v vbe_max_v vce_on_max_v vce_on_min_v vce_settled_max_v vce_settled_min_v heating_max_k

* settled operating point and supply currents
let iptat_ua = -i(vipump)[n] * 1e6
let vpreset_v = v(vpreset)[n]
let vth_lo_v = v(vth_lo)[n]
let vth_hi_v = v(vth_hi)[n]
let bias_ma = i(vbias)[n] * 1e3
let window_ma = i(vwin)[n] * 1e3
print iptat_ua vpreset_v vth_lo_v vth_hi_v bias_ma window_ma
rusage time
.endc
.end
