Vilsa aggressor bench: offset shift from a substrate edge at sense enable
.include circuits/column.spice
.include circuits/column_core.spice
.include circuits/readpath.spice
.include benches/substrate_network.spice

* supplies
Vdd vdd 0 {vdd}
Vddc vddc 0 {vddc}
Vlow low 0 0
Vhigh high 0 {vdd}

* read clock, seven reads, 3 ns high and 3 ns low
Vclk clk_source 0 pulse(0 {vdd} 2n 0.1n 0.1n 2.9n 6n 7)
Rclk clk_source clk 100

* read path, column 0, no drawn row, read
X1 vdd vddc 0 0 suba subb clk low low low low low low low low low high low low low
+ low low low low low low itest q rdy bg bgb readpath
Vbg bg 0 0
Vbgb bgb 0 {vddc}

* Q load, 20 um of wire and a flip-flop input
* The flip-flop has its own source at the VDD level, so its internal current
* stays out of the read path's figures.
CwQ q 0 3f
Xflop low q 0 0 vflop vflop q_flop sky130_fd_sc_hd__dfxtp_1
Vflop vflop 0 {vdd}

* Substrate networks
* Both networks hang on one aggressor input. The control block closes the links
* of the network under test (0.01 ohm) and leaves the others at 1e12 ohm.
Vaggressor aggressor_in 0 {vdd}
Xagg_guarded aggressor_in agg_guarded vdd 0 aggressor
Xagg_unguarded aggressor_in agg_unguarded vdd 0 aggressor
Xguarded agg_guarded suba_guarded subb_guarded 0 0 substrate_guarded
Xunguarded agg_unguarded suba_unguarded subb_unguarded 0 0 substrate_unguarded
Rlink_guarded_a suba suba_guarded 1e12
Rlink_guarded_b subb subb_guarded 1e12
Rlink_unguarded_a suba suba_unguarded 1e12
Rlink_unguarded_b subb subb_unguarded 1e12

* known step between SUBA and SUBB
Vstep_a suba_step 0 dc 0
Vstep_b subb_step 0 dc 0
Rlink_step_a suba suba_step 1e12
Rlink_step_b subb subb_step 1e12

* Aggressor delay probe
* A third copy with C0 as its only extra load gives the input-to-AGG delay, so
* the edge runs can place AGG on the 50% point of SAE.
Vprobe probe_in 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 1.3n 0 1.4n {vdd})
Xprobe probe_in probe_agg vdd 0 aggressor
Cprobe probe_agg 0 1.51f

* Bisection state
* As in the offset bench, but seven reads from 0 with steps of 16 mV/2^k, which
* covers +-16 mV. Each window opens 1.25 ns into a low phase and is exactly
* step x 1 ns in area.
Cstate state 0 1p
Rstate state 0 1e15
Bupdate 0 state i = 1m * v(step) * ((v(q) > {vdd/2}) ? -1 : 1)
Vstep step 0 pwl(
+ 6.3n 0 6.31n 8m 7.3n 8m 7.31n 0
+ 12.3n 0 12.31n 4m 13.3n 4m 13.31n 0
+ 18.3n 0 18.31n 2m 19.3n 2m 19.31n 0
+ 24.3n 0 24.31n 1m 25.3n 1m 25.31n 0
+ 30.3n 0 30.31n 0.5m 31.3n 0.5m 31.31n 0
+ 36.3n 0 36.31n 0.25m 37.3n 0.25m 37.31n 0
+ 42.3n 0 42.31n 0.125m 43.3n 0.125m 43.31n 0)

* bitline sources, 1 kohm each
Bbl bl_source 0 v = {vdd - 0.1} + v(state)/2
Bblb blb_source 0 v = {vdd - 0.1} - v(state)/2
Rbl bl_source x1.bl0 1k
Rblb blb_source x1.blb0 1k

* Body-effect prediction
* Two copies of one latch NMOS half, each held at 20 uA and VDS = 0.9 V by a
* high-gain loop on its gate, with the body 20 mV below and above the source.
* Half the gate difference is the threshold shift that a 20 mV step gives.
* The 1 nF on each drain outweighs the gain times the gate-drain capacitance,
* which the transient otherwise sees as a negative capacitance and runs away.
Ibelow vdd drain_below 20u
Ebelow gate_below gate_bias drain_below drain_hold 1000
Cbelow drain_below 0 1n
Xbelow drain_below gate_below 0 body_below sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.81 as=0.81 pd=6.54 ps=6.54
Vbelow body_below 0 -20m
Iabove vdd drain_above 20u
Eabove gate_above gate_bias drain_above drain_hold 1000
Cabove drain_above 0 1n
Xabove drain_above gate_above 0 body_above sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.81 as=0.81 pd=6.54 ps=6.54
Vabove body_above 0 20m
Vgate_bias gate_bias 0 0.6
Vdrain_hold drain_hold 0 0.9

.ic v(state)=0
.ic v(x1.xcol.xc48.q)=0 v(x1.xcol.xc48.qb)={vddc}
.ic v(x1.xcol.xc49.q)=0 v(x1.xcol.xc49.qb)={vddc}
.ic v(x1.xcol.xc50.q)=0 v(x1.xcol.xc50.qb)={vddc}
.ic v(x1.xcol.xc51.q)=0 v(x1.xcol.xc51.qb)={vddc}
.ic v(x1.xcol.xc52.q)=0 v(x1.xcol.xc52.qb)={vddc}
.ic v(x1.xcol.xc53.q)=0 v(x1.xcol.xc53.qb)={vddc}
.ic v(x1.xcol.xc54.q)=0 v(x1.xcol.xc54.qb)={vddc}
.ic v(x1.xcol.xc55.q)=0 v(x1.xcol.xc55.qb)={vddc}
.ic v(x1.xcol.xc56.q)=0 v(x1.xcol.xc56.qb)={vddc}
.ic v(x1.xcol.xc57.q)=0 v(x1.xcol.xc57.qb)={vddc}
.ic v(x1.xcol.xc58.q)=0 v(x1.xcol.xc58.qb)={vddc}
.ic v(x1.xcol.xc59.q)=0 v(x1.xcol.xc59.qb)={vddc}
.ic v(x1.xcol.xc60.q)=0 v(x1.xcol.xc60.qb)={vddc}
.ic v(x1.xcol.xc61.q)=0 v(x1.xcol.xc61.qb)={vddc}
.ic v(x1.xcol.xc62.q)=0 v(x1.xcol.xc62.qb)={vddc}
.ic v(x1.xcol.xc63.q)=0 v(x1.xcol.xc63.qb)={vddc}
.ic v(x1.xlc1.q)=0 v(x1.xlc1.qb)={vddc}
.ic v(x1.xlc2.q)=0 v(x1.xlc2.qb)={vddc}
.ic v(x1.xlc3.q)=0 v(x1.xlc3.qb)={vddc}

.control
save v(vdd) v(state) v(x1.sae) v(suba) v(subb) v(agg_guarded) v(agg_unguarded)
+ v(probe_agg) v(gate_below) v(gate_above)

* Runs
* 0 to 2 guarded, 3 to 5 unguarded, each without an edge, with AGG rising at
* SAE and with AGG falling at SAE, then 6 and 7 the known step at 0 and 20 mV.
let offsets = vector(8) * 0
let skews = vector(8) * 0
let differential = vector(8) * 0
let common = vector(8) * 0
let run = 0
let vdd_level = @vdd[dc]
let sae_first = 0
let rise_delay = 0
let fall_delay = 0

foreach network 1 2
  foreach edge 0 1 -1
    let guarded = 1e12 - (1e12 - 0.01) * ($network eq 1)
    let unguarded = 1e12 - (1e12 - 0.01) * ($network eq 2)
    alter rlink_guarded_a = $&guarded
    alter rlink_guarded_b = $&guarded
    alter rlink_unguarded_a = $&unguarded
    alter rlink_unguarded_b = $&unguarded

    * AGG edge on the 50% point of SAE, and back 3 ns later in the low phase
    let v_rest = vdd_level * ($edge ge 0)
    let v_edge = vdd_level * ($edge le 0)
    let delay = rise_delay * ($edge eq 1) + fall_delay * ($edge eq -1)
    let start = (sae_first - delay - 50e-12) * ($edge ne 0)
    alter @vaggressor[pulse] = [ $&v_rest $&v_edge $&start 100e-12 100e-12 3e-9 6e-9 7 ]

    tran 0.2n 44n 0 2n
    meas tran supply find v(vdd) at=1n
    let half = supply / 2
    meas tran offset_v find v(state) at=43.5n
    meas tran sae_cross when v(x1.sae)='half' rise=1
    let offsets[run] = offset_v * 1000
    let differential[run] = vecmax(abs(v(suba) - v(subb))) * 1000
    let common[run] = vecmax(abs(v(suba) + v(subb))/2) * 1000

    if $edge eq 0
      let sae_first = sae_cross
      meas tran probe_rise when v(probe_agg)='half' rise=1
      meas tran probe_fall when v(probe_agg)='half' fall=1
      let rise_delay = probe_rise - 0.35e-9
      let fall_delay = probe_fall - 1.35e-9
    else
      if $network eq 1
        meas tran agg_cross when v(agg_guarded)='half' cross=1
      else
        meas tran agg_cross when v(agg_unguarded)='half' cross=1
      end
      let skews[run] = (agg_cross - sae_cross) * 1e12
    end
    let run = run + 1
  end
end

* known step, SUBA 10 mV above and SUBB 10 mV below ground
alter rlink_guarded_a = 1e12
alter rlink_guarded_b = 1e12
alter rlink_unguarded_a = 1e12
alter rlink_unguarded_b = 1e12
alter rlink_step_a = 0.01
alter rlink_step_b = 0.01
alter @vaggressor[pulse] = [ $&vdd_level $&vdd_level 0 100e-12 100e-12 3e-9 6e-9 7 ]
foreach step 0 10m
  alter vstep_a dc = $step
  alter vstep_b dc = -$step
  tran 0.2n 44n 0 2n
  meas tran offset_v find v(state) at=43.5n
  let offsets[run] = offset_v * 1000
  let run = run + 1
end
meas tran gate_low find v(gate_below) at=1n
meas tran gate_high find v(gate_above) at=1n

* Shifts
let shift_guarded_rise_mv = offsets[1] - offsets[0]
let shift_guarded_fall_mv = offsets[2] - offsets[0]
let shift_unguarded_rise_mv = offsets[4] - offsets[3]
let shift_unguarded_fall_mv = offsets[5] - offsets[3]
let shift_guarded_mv = abs(shift_guarded_rise_mv)
if abs(shift_guarded_fall_mv) gt shift_guarded_mv
  let shift_guarded_mv = abs(shift_guarded_fall_mv)
end
let shift_unguarded_mv = abs(shift_unguarded_rise_mv)
if abs(shift_unguarded_fall_mv) gt shift_unguarded_mv
  let shift_unguarded_mv = abs(shift_unguarded_fall_mv)
end
let known_step_shift_mv = offsets[7] - offsets[6]
let known_step_expected_mv = (gate_low - gate_high) / 2 * 1000
let offset_guarded_mv = offsets[0]
let offset_unguarded_mv = offsets[3]
let offset_tied_mv = offsets[6]
let edge_skew_ps = vecmax(abs(skews))
let bisection_in_range = vecmax(abs(offsets)) lt 15.8
let sub_differential_guarded_mv = vecmax(differential[0,2])
let sub_differential_unguarded_mv = vecmax(differential[3,5])
let sub_common_guarded_mv = vecmax(common[0,2])
let sub_common_unguarded_mv = vecmax(common[3,5])

echo "shift_guarded_mv = $&shift_guarded_mv"
echo "shift_unguarded_mv = $&shift_unguarded_mv"
echo "shift_guarded_rise_mv = $&shift_guarded_rise_mv"
echo "shift_guarded_fall_mv = $&shift_guarded_fall_mv"
echo "shift_unguarded_rise_mv = $&shift_unguarded_rise_mv"
echo "shift_unguarded_fall_mv = $&shift_unguarded_fall_mv"
echo "known_step_shift_mv = $&known_step_shift_mv"
echo "known_step_expected_mv = $&known_step_expected_mv"
echo "offset_guarded_mv = $&offset_guarded_mv"
echo "offset_unguarded_mv = $&offset_unguarded_mv"
echo "offset_tied_mv = $&offset_tied_mv"
echo "edge_skew_ps = $&edge_skew_ps"
echo "bisection_in_range = $&bisection_in_range"
echo "sub_differential_guarded_mv = $&sub_differential_guarded_mv"
echo "sub_differential_unguarded_mv = $&sub_differential_unguarded_mv"
echo "sub_common_guarded_mv = $&sub_common_guarded_mv"
echo "sub_common_unguarded_mv = $&sub_common_unguarded_mv"
.endc
.end
