Vilsa offset bench: bitline sweep and co-simulated sequencer search in one transient
.include circuits/column.spice
.include circuits/readpath.spice
.include benches/sequencer_cosim.spice

* The Icarus co-simulation runs once per ngspice process, and a second analysis
* reports it as an error, so the whole bench is one transient. The sweep comes
* first and bisects with a bench integrator, then the sequencer runs its search.

* Every cell stores the same bit, drawn or not. With 0 the off cells leak from
* BL, with 1 from BLB.
.param stored=0

* supplies and test current
Vdd vdd 0 {vdd}
Vddc vddc 0 {vddc}
Itest itest 0 dc 5u
Vlow low 0 0
Vhigh high 0 {vdd}

* sweep clock, nine reads, 3 ns high and 3 ns low
Vsweep sweep_clk 0 pulse(0 {vdd} 2n 0.1n 0.1n 2.9n 6n 9)

* test clock and reset
Vtck tck 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 57n 0 57.1n {vdd})

* sequencer
Xseq tck rst_n q seq_clk tm code4 code3 code2 code1 code0 done range
+ off6 off5 off4 off3 off2 off1 off0 vdd 0 sequencer_cosim

* read clock
* The sweep and the sequencer each hold their clock low while the other runs.
Xclk sweep_clk seq_clk 0 0 vdd vdd clk sky130_fd_sc_hd__or2_2

* read path, column 0, no drawn row, read
X1 vdd vddc 0 0 0 0 clk low low low low low low low low low high low low tm
+ code4 code3 code2 code1 code0 low itest q rdy bg bgb readpath
Vbg bg 0 {vddc*stored}
Vbgb bgb 0 {vddc*(1-stored)}

* Q load, 20 um of wire and a flip-flop input
* The flip-flop has its own source at the VDD level, so its internal current
* stays out of the read path's figures.
CwQ q 0 3f
Xflop low q 0 0 vflop vflop q_flop sky130_fd_sc_hd__dfxtp_1
Vflop vflop 0 {vdd}

* Bisection state
* Cstate holds the differential in volts. After each read, Bupdate moves it by
* the window's step (64 mV/2^k) down if Q = 1 and up if Q = 0. Each window opens
* 1.25 ns into a low phase, once a read that sat metastable until CLK fell has
* still set Q, and carries exactly step x 1 ns of area.
Cstate state 0 1p
Rstate state 0 1e15
Bupdate 0 state i = 1m * v(step) * ((v(q) > {vdd/2}) ? -1 : 1)
Vstep step 0 pwl(
+ 6.3n 0 6.31n 32m 7.3n 32m 7.31n 0
+ 12.3n 0 12.31n 16m 13.3n 16m 13.31n 0
+ 18.3n 0 18.31n 8m 19.3n 8m 19.31n 0
+ 24.3n 0 24.31n 4m 25.3n 4m 25.31n 0
+ 30.3n 0 30.31n 2m 31.3n 2m 31.31n 0
+ 36.3n 0 36.31n 1m 37.3n 1m 37.31n 0
+ 42.3n 0 42.31n 0.5m 43.3n 0.5m 43.31n 0
+ 48.3n 0 48.31n 0.25m 49.3n 0.25m 49.31n 0
+ 54.3n 0 54.31n 0.125m 55.3n 0.125m 55.31n 0)

* bitline sources, 1 kohm each, opened after the sweep
Bbl bl_source 0 v = {vdd - 0.1} + v(state)/2
Bblb blb_source 0 v = {vdd - 0.1} - v(state)/2
Rbl bl_source bl_switch 1k
Rblb blb_source blb_switch 1k
Sbl bl_switch x1.bl0 connect 0 bench_switch
Sblb blb_switch x1.blb0 connect 0 bench_switch
Vconnect connect 0 pwl(0 1 56n 1 56.1n 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12

* applied level and settling error
Blevel level 0 v = ((v(code4) > {vdd/2}) ? 2.5m : -2.5m) * ((v(code3) > {vdd/2}) * 8
+ + (v(code2) > {vdd/2}) * 4 + (v(code1) > {vdd/2}) * 2 + (v(code0) > {vdd/2}))
Bresidual residual 0 v = abs(v(x1.bl0) - v(x1.blb0) - v(level))

.ic v(state)=0
.ic v(x1.xcol.xc48.q)={vddc*stored} v(x1.xcol.xc48.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc49.q)={vddc*stored} v(x1.xcol.xc49.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc50.q)={vddc*stored} v(x1.xcol.xc50.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc51.q)={vddc*stored} v(x1.xcol.xc51.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc52.q)={vddc*stored} v(x1.xcol.xc52.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc53.q)={vddc*stored} v(x1.xcol.xc53.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc54.q)={vddc*stored} v(x1.xcol.xc54.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc55.q)={vddc*stored} v(x1.xcol.xc55.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc56.q)={vddc*stored} v(x1.xcol.xc56.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc57.q)={vddc*stored} v(x1.xcol.xc57.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc58.q)={vddc*stored} v(x1.xcol.xc58.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc59.q)={vddc*stored} v(x1.xcol.xc59.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc60.q)={vddc*stored} v(x1.xcol.xc60.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc61.q)={vddc*stored} v(x1.xcol.xc61.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc62.q)={vddc*stored} v(x1.xcol.xc62.qb)={vddc*(1-stored)}
.ic v(x1.xcol.xc63.q)={vddc*stored} v(x1.xcol.xc63.qb)={vddc*(1-stored)}
.ic v(x1.xlc1.q)={vddc*stored} v(x1.xlc1.qb)={vddc*(1-stored)}
.ic v(x1.xlc2.q)={vddc*stored} v(x1.xlc2.qb)={vddc*(1-stored)}
.ic v(x1.xlc3.q)={vddc*stored} v(x1.xlc3.qb)={vddc*(1-stored)}

.control
save v(vdd) v(state) v(seq_clk) v(x1.sae) v(residual) v(level) v(done) v(range)
+ v(x1.bl0) v(x1.blb0)
+ v(off6) v(off5) v(off4) v(off3) v(off2) v(off1) v(off0)
tran 0.2n 420n 0 2n

* sweep result
meas tran supply find v(vdd) at=1n
meas tran offset_v find v(state) at=56n
let offset_mv = offset_v * 1000

* sequencer result
meas tran done_v find v(done) at=419n
meas tran range_v find v(range) at=419n
meas tran b6 find v(off6) at=419n
meas tran b5 find v(off5) at=419n
meas tran b4 find v(off4) at=419n
meas tran b3 find v(off3) at=419n
meas tran b2 find v(off2) at=419n
meas tran b1 find v(off1) at=419n
meas tran b0 find v(off0) at=419n
let half = supply / 2
let steps = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half)
+ + 16*(b4 gt half) + 32*(b5 gt half) - 64*(b6 gt half)
let seq_offset_mv = 1.25 * steps
let seq_error_mv = abs(seq_offset_mv - offset_mv)
let seq_range = range_v gt half
let seq_done = done_v gt half

* SAE edges from reset release on
let above = (v(x1.sae) gt half) * (time gt 57n)
let points = length(above)
let rises = (above[1,points-1] - above[0,points-2]) gt 0
let sae_count = mean(rises) * (points - 1)

* settling and droop at each strobe
* The residual is taken 0.2 ns before the strobe's CLK edge. The droop is the
* lower bitline's dip from there to SAE, and its error the change of the
* bitline differential over the same interval.
let difference = v(x1.bl0) - v(x1.blb0)
let lower = (v(x1.bl0) lt v(x1.blb0)) * v(x1.bl0) + (v(x1.bl0) ge v(x1.blb0)) * v(x1.blb0)
foreach k 1 2 3 4 5
  meas tran strobe_$k when v(seq_clk)='half' rise=$k
  let before_$k = strobe_$k - 0.2e-9
  meas tran sense_$k when v(x1.sae)='half' rise=1 td=strobe_$k
  meas tran residual_$k find v(residual) at=before_$k
  meas tran lower_before_$k find lower at=before_$k
  meas tran lower_min_$k min lower from=before_$k to=sense_$k
  meas tran difference_before_$k find difference at=before_$k
  meas tran difference_sense_$k find difference at=sense_$k
  let settle_residual_mv_$k = residual_$k * 1000
  let droop_mv_$k = (lower_before_$k - lower_min_$k) * 1000
  let droop_error_mv_$k = (difference_sense_$k - difference_before_$k) * 1000
end

echo "offset_mv = $&offset_mv"
echo "seq_offset_mv = $&seq_offset_mv"
echo "seq_error_mv = $&seq_error_mv"
echo "seq_range = $&seq_range"
echo "seq_done = $&seq_done"
echo "sae_count = $&sae_count"
foreach k 1 2 3 4 5
  let value = settle_residual_mv_$k
  echo "settle_residual_mv_$k = $&value"
  let value = droop_mv_$k
  echo "droop_mv_$k = $&value"
  let value = droop_error_mv_$k
  echo "droop_error_mv_$k = $&value"
end
.endc
.end
