gimbalclock loop settling run, behavioural ring and dividers
* run by tb/settle.py, which builds mash111_cosim.vvp into the run folder first

* ring fitted at the corner
.param f0 = 3.05e9
.param v0 = 1.1905
.param kvco = -0.99e9
.param latency = 443e-12

* bias outputs at the corner's operating point
.param iptat = 25e-6
.param vpreset = 1.1905

* start, then the ratio step at the end of the lock window
.param vctrl_start = 1.1905
.param init_phase = 0
.param code = 0
.param stop = 4.1e-6
.param step_time = 3.5e-6
.param sample_step = 1e-9
.param max_step = 2e-9

* reference and edges
.param ref_period = 8.33333333333333e-9
.param first_ref_edge = 6e-9
.param ref_edge = 50e-12
.param fdiv_edge = 30e-12
.param source_resistance = 500
.param vctrl_load = 200e-15
.param hold_release = {first_ref_edge - ref_period / 2}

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

* Reference and fdiv keep half-period pulses. With 1 ns pulses a falling edge inside a long pump
* pulse moved the phase error by up to 28 ps.
vref refclk_source vss pulse(0 {vdd_logic} {first_ref_edge - ref_edge / 2} {ref_edge} {ref_edge}
+ {ref_period / 2 - ref_edge} {ref_period})
rref refclk_source refclk {source_resistance}
vhold hold_source vss pwl(0 {vdd_logic} {hold_release - ref_edge / 2} {vdd_logic}
+ {hold_release + ref_edge / 2} 0)
rhold hold_source hold {source_resistance}

* The bias block is held at its operating point with the pump as its load, because its bandgap
* took 40% of the run's CPU while nothing in the run moves it.
iiptat iptat vss {iptat}
vvpreset vpreset vss {vpreset}

* loop blocks
xpfd vdd_logic vss refclk fdiv hold up dn pfd
xcp vdd vdd_logic vss iptat up dn en code0 code1 vcp cp
xfilter vdd vdd_logic vss vcp vctrl preset vpreset loop_filter

* ring gate load on vctrl
cring vctrl vss {vctrl_load}

* ring and dividers: one oscillator at the ring frequency over the ratio in use
bfring fring 0 v = {f0 / 1e9} + {kvco / 1e9} * (v(vctrl) - {v0})
bratio ratio 0 v = 23 + 0.375 * (8 * v(load3) + 4 * v(load2) + 2 * v(load1) + v(load0))
brate rate 0 v = max(v(fring), 0.01) / max(v(ratio), 23)
adivider rate cycle divider
.model divider d_osc cntl_array=[0 1] freq_array=[0 1e9] duty_cycle=0.5
+ init_phase={init_phase} rise_delay=1e-12 fall_delay=1e-12

* s is loaded when a division cycle starts, so s made at fdiv edge k is used from edge k + 1;
* the flops start at s = 4, the modulator's reset value
aload3 s3 cycle null null q3 nq3 load_low
aload2 s2 cycle null null q2 nq2 load_high
aload1 s1 cycle null null q1 nq1 load_low
aload0 s0 cycle null null q0 nq0 load_low
.model load_low d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
.model load_high d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=1
aratio [q3 q2 q1 q0] [load3 load2 load1 load0] ratio_dac
.model ratio_dac dac_bridge out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12

* divider latency and the fdiv edge
alatency cycle fdiv_logic latency
.model latency d_buffer rise_delay={latency} fall_delay={latency}
afdiv [fdiv_logic] [fdiv_source] fdiv_dac
.model fdiv_dac dac_bridge out_low=0 out_high={vdd_logic} t_rise={fdiv_edge} t_fall={fdiv_edge}
rfdiv fdiv_source fdiv {source_resistance}

* modulator in icarus: reset before the first fdiv edge, k_after from step_time
vmash_reset mash_reset_source 0 pwl(0 1 0.1n 1 0.15n 0 0.5n 0 0.55n 1)
vmash_step mash_step_source 0 pwl(0 0 {step_time} 0 {step_time + 1e-12} 1)
amash_control [mash_reset_source mash_step_source] [mash_rst_n mash_step] mash_control
.model mash_control adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
amash [fdiv_logic mash_rst_n mash_step] [s3 s2 s1 s0] mash
.model mash d_cosim simulation="ivlng" sim_args=["mash111_cosim.vvp"] delay=10e-12

.ic v(vctrl)={vctrl_start} v(vcp)={vctrl_start}
* reltol 2e-3 keeps every phase error within 5.3 ps of a run at 1e-4 with a 0.25 ns step, for
* 0.4 of its CPU; the step limit hardly matters, because the pfd and pump edges set the step
.options method=trap reltol=2e-3
.tran {sample_step} {stop} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
eprint fdiv_logic > fdiv_events.txt
eprint q3 q2 q1 q0 > swallow_events.txt
linearize v(vctrl) v(fring)
wrdata loop.txt v(vctrl) v(fring)
rusage all
.endc
.end
