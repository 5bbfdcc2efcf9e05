Vilsa aggressor bench: offset shift from a logic edge through the substrate mesh
.include benches/substrate_network.spice

.param ring=1 side=0 level_before=0 level_after=0 agg_delay=10n
.param start=0 body_step=0 sae_on=1 sweep=0 bounce=0

* supplies
Vvddp vddp 0 {vdd}
Vsweep sweep_flag 0 {sweep}

* Read clocking, one read every 4 ns from 1 ns
* PRE_B0 is low for the first nanosecond of a read, SAE rises 2.5 ns in and
* falls 1 ns later. Both come through kit inverters, as in the read path.
Vpre pre_in 0 pulse({vdd} 0 1n 0.1n 0.1n 0.9n 4n)
Vsae sae_in 0 pulse({vdd} {vdd*(1-sae_on)} 3.5n 0.1n 0.1n 0.9n 4n)
Xpre pre_in 0 0 vddp vddp pre_b0 sky130_fd_sc_hd__inv_2
Xsae sae_in 0 0 vddp vddp sae sky130_fd_sc_hd__inv_4
Xsel0 vddp 0 0 vddp vddp sel_b0 sky130_fd_sc_hd__inv_2
Xsel1 0 0 0 vddp vddp sel_b1 sky130_fd_sc_hd__inv_2
Xsel2 0 0 0 vddp vddp sel_b2 sky130_fd_sc_hd__inv_2
Xsel3 0 0 0 vddp vddp sel_b3 sky130_fd_sc_hd__inv_2
Xpre1 vddp 0 0 vddp vddp pre_b1 sky130_fd_sc_hd__inv_2
Xpre2 vddp 0 0 vddp vddp pre_b2 sky130_fd_sc_hd__inv_2
Xpre3 vddp 0 0 vddp vddp pre_b3 sky130_fd_sc_hd__inv_2
Xoff 0 0 0 vddp vddp off_b sky130_fd_sc_hd__inv_2

* Bisection state
* Nine reads from the start value with steps of 4 mV/2^k, which covers +-8 mV
* and ends on a 0.016 mV step. Each window opens 3.6 ns into a read, after the
* SR latch has taken the decision, and is exactly step x 1 ns in area.
Cstate state 0 1p
Rstate state 0 1e15
Bupdate 0 state i = 1m * v(step) * ((v(qp) > {vdd/2}) ? -1 : 1)
Vstep step 0 pwl(
+ 4.6n 0 4.61n 4m 5.6n 4m 5.61n 0
+ 8.6n 0 8.61n 2m 9.6n 2m 9.61n 0
+ 12.6n 0 12.61n 1m 13.6n 1m 13.61n 0
+ 16.6n 0 16.61n 0.5m 17.6n 0.5m 17.61n 0
+ 20.6n 0 20.61n 0.25m 21.6n 0.25m 21.61n 0
+ 24.6n 0 24.61n 0.125m 25.6n 0.125m 25.61n 0
+ 28.6n 0 28.61n 62.5u 29.6n 62.5u 29.61n 0
+ 32.6n 0 32.61n 31.25u 33.6n 31.25u 33.61n 0
+ 36.6n 0 36.61n 15.625u 37.6n 15.625u 37.61n 0)

* Bitlines, 110 fF each, held 100 mV under VDDP through 1 kohm
* Precharge pulls them up at the start of each read and the sources bring the
* differential back well before SAE.
Bbl bl_source 0 v = {vdd - 0.1 + start/2} + v(state)/2
Bblb blb_source 0 v = {vdd - 0.1 - start/2} - v(state)/2
Rbl bl_source bl0 1k
Rblb blb_source blb0 1k
Cbl0 bl0 0 110f
Cblb0 blb0 0 110f
Cbl1 bl1 0 110f
Cblb1 blb1 0 110f
Cbl2 bl2 0 110f
Cblb2 blb2 0 110f
Cbl3 bl3 0 110f
Cblb3 blb3 0 110f

* column core, injector off, and the SR latch as its load
Xcore bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_b3 pre_b2 pre_b1 pre_b0 sel_b3 sel_b2 sel_b1 sel_b0
+ sae out outb off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b
+ off_b off_b itest vddp 0 suba subb vsub column_core
Itest itest 0 0
Xlatch out outb qp vddp 0 output_latch
Cqp qp 0 5f

* Substrate
* The known step sits between the mesh and the pair's body ports: SUBA body_step/2
* above its mesh node and SUBB as far below.
Xmesh agg logic_vss mesh_a mesh_b vsub 0 substrate_network ring={ring} side={side}
Vbody_a suba mesh_a {body_step/2}
Vbody_b mesh_b subb {body_step/2}

* Logic edge
* A quarter of the block's gates switch together, through their summed output
* resistance (about 5 kohm each for an hd gate, 200 in parallel), once a read,
* and back 2 ns later. Each edge bounces the logic's VSS by 50 mV for 0.3 ns,
* and runs with no edge have no bounce either.
Vagg agg_source 0 pulse({level_before} {level_after} {agg_delay} 80p 80p 1.92n 4n)
Ragg agg_source agg 25
Vbounce_edge bounce 0 pulse(0 {bounce} {agg_delay} 150p 150p 0 4n)
Vbounce_back logic_vss bounce pulse(0 {bounce} {agg_delay + 2n} 150p 150p 0 4n)

* Body-effect prediction
* The body 10 mV either side of the source gives the threshold shift of the
* known 20 mV differential step.
.param probe_step=10m
.include benches/latch_body_effect.inc

.ic v(state)=0

.control
save v(vddp) v(state) v(sae) v(qp) v(suba) v(subb) v(vsub) v(agg)
+ i(vdrain_base) i(vdrain_up) i(vdrain_down) i(vdrain_gate)
let vdd_level = @vvddp[dc]
let half = vdd_level/2
let sweep = @vsweep[dc]

* Run table
* network: 1 guarded, 0 unguarded, 2 side-by-side pair (guarded)
* edge: 1 rising, -1 falling, 0 none; position in ps from the 50% point of SAE
* The first run finds the offset from 0. Every other run starts from that
* offset, and a run with no edge and no step is its network's baseline, so a
* baseline and the runs compared with it take the same path when nothing moves.
if sweep eq 0
  * compose reads "1 -1" as one difference, so the table is kept without signs
  * and edge = rising - falling, position = ps after SAE - ps before it
  compose network values 1 1 1 1 1 1 1 1 1 0 0 0
  compose rising values 0 0 0 1 0 1 0 1 0 0 1 0
  compose falling values 0 0 0 0 1 0 1 0 1 0 0 1
  compose after values 0 0 0 0 0 0 0 150 150 0 0 0
  compose before values 0 0 0 150 150 0 0 0 0 0 0 0
  compose step_mv values 0 0 20 0 0 0 0 0 0 0 0 0
  let edge = rising - falling
  let position = after - before
else
  let network = vector(35) * 0
  let edge = vector(35) * 0
  let position = vector(35) * 0
  let step_mv = vector(35) * 0
  let network[0] = 1
  let k = 1
  foreach net 1 0 2
    let network[k] = $net
    let k = k + 1
    foreach pos -200 -100 0 100 200
      foreach pol 1 -1
        let network[k] = $net
        let edge[k] = $pol
        let position[k] = $pos
        let k = k + 1
      end
    end
  end
  let step_mv[k] = 20
  let network[k] = 1
end
* Vectors that live across analyses are made here, in the constants plot,
* because each transient makes a new current plot.
let runs = length(network)
let peaks = vector(6) * 0
let slot = 0
let offsets = vector(runs) * 0
let skews = vector(runs) * 0
let in_range = vector(runs) * 0
let baseline = vector(3) * 0
let origin = 0
let sae_delay = 0
let known_step_shift_mv = 0

let run = 0
while run lt runs
  let net = network[run]
  let ring_on = (net ne 0)
  let side_on = (net eq 2)
  let before = vdd_level * (edge[run] lt 0)
  let after = vdd_level * (edge[run] gt 0)
  let ground_bounce = 50e-3 * (edge[run] ne 0)
  let delay = 1e-9 + sae_delay + position[run]*1e-12 - 40e-12
  let body = step_mv[run] * 1e-3
  alterparam ring = $&ring_on
  alterparam side = $&side_on
  alterparam level_before = $&before
  alterparam level_after = $&after
  alterparam bounce = $&ground_bounce
  alterparam agg_delay = $&delay
  alterparam start = $&origin
  alterparam body_step = $&body
  reset
  tran 5p 38.4n 0 20p
  meas tran final find v(state) at=38.4n
  let offsets[run] = 1000*(origin + final)
  let in_range[run] = abs(final) lt 7.95e-3
  meas tran sae_cross when v(sae)=half rise=1
  if run eq 0
    let sae_delay = sae_cross - 1e-9
    let origin = 1e-3*offsets[run]
  end
  if edge[run] ne 0
    meas tran agg_cross when v(agg)=half cross=1
    let skews[run] = 1e12*(agg_cross - sae_cross) - position[run]
  end
  if (run gt 0) * (edge[run] eq 0) gt 0
    if step_mv[run] eq 0
      let baseline[net] = 1e-3*offsets[run]
    else
      let known_step_shift_mv = offsets[run] - 1000*baseline[1]
    end
  end
  let run = run + 1
end

* Substrate alone
* One read with the latch quiet (SAE held low), the edge where SAE would rise,
* on each network, so the printed peaks are the aggressor's and not the latch's.
alterparam sae_on = 0
alterparam start = 0
alterparam body_step = 0
alterparam level_before = 0
alterparam level_after = $&vdd_level
alterparam bounce = 50e-3
let delay = 1e-9 + sae_delay - 40e-12
alterparam agg_delay = $&delay
let slot = 0
foreach net 1 0
  alterparam ring = $net
  alterparam side = 0
  reset
  tran 5p 5n 0 20p
  let window_start = delay - 0.2e-9
  let window_end = delay + 1.5e-9
  let differential = abs(v(suba) - v(subb))
  let common = abs(v(suba) + v(subb))/2
  let vsub_size = abs(v(vsub))
  meas tran differential_peak max differential from=$&window_start to=$&window_end
  meas tran common_peak max common from=$&window_start to=$&window_end
  meas tran vsub_peak max vsub_size from=$&window_start to=$&window_end
  let peaks[slot] = 1000*differential_peak
  let peaks[slot+1] = 1000*common_peak
  let peaks[slot+2] = 1000*vsub_peak
  let slot = slot + 3
end
meas tran current_base find i(vdrain_base) at=1n
meas tran current_up find i(vdrain_up) at=1n
meas tran current_down find i(vdrain_down) at=1n
meas tran current_gate find i(vdrain_gate) at=1n

* Figures
* shift = offset with the edge less the baseline of the same network
let gm = (current_gate - current_base) / 1e-3
let known_step_expected_mv = 1000 * (current_up - current_down) / gm
let known_step_ratio = known_step_shift_mv / known_step_expected_mv
let bisection_in_range = vecmin(in_range)
let edge_skew_ps = vecmax(abs(skews))
let offset_guarded_mv = 1000*baseline[1]
let offset_unguarded_mv = 1000*baseline[0]
echo "known_step_shift_mv = $&known_step_shift_mv"
echo "known_step_expected_mv = $&known_step_expected_mv"
echo "known_step_ratio = $&known_step_ratio"
echo "offset_guarded_mv = $&offset_guarded_mv"
echo "offset_unguarded_mv = $&offset_unguarded_mv"
echo "bisection_in_range = $&bisection_in_range"
echo "edge_skew_ps = $&edge_skew_ps"
let slot = 0
foreach name sub_differential_guarded_mv sub_common_guarded_mv vsub_guarded_mv sub_differential_unguarded_mv sub_common_unguarded_mv vsub_unguarded_mv
  let peak = peaks[slot]
  echo "$name = $&peak"
  let slot = slot + 1
end

let shift_guarded_mv = 0
let shift_unguarded_mv = 0
let shift_side_mv = 0
let run = 0
while run lt runs
  let net = network[run]
  if edge[run] ne 0
    let shift = offsets[run] - 1000*baseline[net]
    let size = abs(shift)
    let shift_guarded_mv = max(shift_guarded_mv, size * (net eq 1))
    let shift_unguarded_mv = max(shift_unguarded_mv, size * (net eq 0))
    let shift_side_mv = max(shift_side_mv, size * (net eq 2))
    set name = "guarded"
    if net eq 0
      set name = "unguarded"
    end
    if net eq 2
      set name = "side"
    end
    let pos = abs(position[run])
    set at = "at_sae"
    if position[run] lt 0
      set at = "before_$&pos"
    end
    if position[run] gt 0
      set at = "after_$&pos"
    end
    set polarity = "rise"
    if edge[run] lt 0
      set polarity = "fall"
    end
    echo "shift_{$name}_{$polarity}_{$at}_mv = $&shift"
  end
  let run = run + 1
end
echo "shift_guarded_mv = $&shift_guarded_mv"
echo "shift_unguarded_mv = $&shift_unguarded_mv"
if sweep ne 0
  echo "shift_side_mv = $&shift_side_mv"
end
.endc
.end
