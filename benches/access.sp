Vilsa access bench: both Q edges, energy by kind of cycle, read against an applied offset
.include circuits/column.spice
.include circuits/readpath.spice

.param offset_target=40m probe_step=20m body_ratio=0.25

* supplies
Vdd vdd 0 {vdd}
Vddc vddc 0 {vddc}
Vlow low 0 0
Vhigh high 0 {vdd}

* clock, 4 ns high, rising every 8 ns from 20 ns to 68 ns
Vclk clks 0 pulse(0 {vdd} 19.95n 0.1n 0.1n 3.9n 8n 7)
Rclk clks clk 100

* Cycles
*   20  read row 62, column 0 (1)        Q rises, timed
*   28  read row 63, column 0 (0)        Q falls, timed, energy_pj
*   36  read row 63, column 0 (0)        against the offset
*   44  read row 62, column 0 (1)        against the offset
*   52  read row 63, column 1 (0)        energy_change_pj
*   60  read row 48, column 0 (1)
*   68  write 0 to row 48, column 0      energy_write_pj
* Each energy window runs from a rising edge to the next. The inputs of the next
* cycle change in its low phase, so a window carries its own cycle and the input
* change for the one after it, as in a steady stream of such cycles. The row-63
* read at 28 is followed by the same address, and the read at 52 by a change of
* row group (XB7 to XB6) and column (1 to 0) into a plain read.
Va3 a3s 0 pwl(0 {vdd} 57.95n {vdd} 58.05n 0)
Ra3 a3s a3 100
Va0 a0s 0 pwl(0 0 25.95n 0 26.05n {vdd} 41.95n {vdd} 42.05n 0 49.95n 0 50.05n {vdd}
+ 57.95n {vdd} 58.05n 0)
Ra0 a0s a0 100
Vcol0 col0s 0 pwl(0 {vdd} 49.95n {vdd} 50.05n 0 57.95n 0 58.05n {vdd})
Rcol0 col0s col0 100
Vcol1 col1s 0 pwl(0 0 49.95n 0 50.05n {vdd} 57.95n {vdd} 58.05n 0)
Rcol1 col1s col1 100
Vwe wes 0 pwl(0 0 65.95n 0 66.05n {vdd})
Rwe wes we 100

* Worst background: every other row stores the value opposite to row 63, so
* the undrawn rows leak onto the bitline that must stay high.
Vbg bg 0 {vddc}
Vbgb bgb 0 0

* A3 to A1 move together, D stays low
X1 vdd vddc 0 0 suba subb clk high high a3 a3 a3 a0 low low col1 col0 we low low
+ low low low low low pd itest q rdy bg bgb readpath
Vpd pd 0 0

* Q load, 20 um of wire and a flip-flop input
* The flip-flop has its own source at the VDD level, so its internal current
* stays out of the read path's energy.
CwQ q 0 3f
Xflop low q 0 0 vflop vflop q_flop sky130_fd_sc_hd__dfxtp_1
Vflop vflop 0 {vdd}

* Body-effect prediction
* The control block takes gmb/gm from an operating point into body_ratio
* before the transient. The aggressor bench's known step uses the same point.
.include benches/latch_body_effect.inc

* Offset bias
* SUBA - SUBB = offset_target / (gmb/gm), half on each side, so the pair
* carries offset_target of input-referred offset against the stored value.
* A higher SUBA strengthens the NMOS on sn and favours a 0, so the bias is
* negative for the row-63 read at 36 and positive for the row-62 read at 44.
* It is zero for every other cycle and steps in low phases, after the read at 28.
Vpolarity polarity 0 pwl(0 0 33.95n 0 34.05n -1 41.95n -1 42.05n 1 49.95n 1 50.05n 0)
Bsuba suba_source 0 v = v(polarity) * {offset_target/2/body_ratio}
Bsubb subb_source 0 v = -v(polarity) * {offset_target/2/body_ratio}
Rsuba suba_source suba 1k
Rsubb subb_source subb 1k

* stored data: row 62 holds 1, row 63 holds 0, the rest 1
.ic v(x1.xcol.xc48.q)={vddc} v(x1.xcol.xc48.qb)=0
.ic v(x1.xcol.xc49.q)={vddc} v(x1.xcol.xc49.qb)=0
.ic v(x1.xcol.xc50.q)={vddc} v(x1.xcol.xc50.qb)=0
.ic v(x1.xcol.xc51.q)={vddc} v(x1.xcol.xc51.qb)=0
.ic v(x1.xcol.xc52.q)={vddc} v(x1.xcol.xc52.qb)=0
.ic v(x1.xcol.xc53.q)={vddc} v(x1.xcol.xc53.qb)=0
.ic v(x1.xcol.xc54.q)={vddc} v(x1.xcol.xc54.qb)=0
.ic v(x1.xcol.xc55.q)={vddc} v(x1.xcol.xc55.qb)=0
.ic v(x1.xcol.xc56.q)={vddc} v(x1.xcol.xc56.qb)=0
.ic v(x1.xcol.xc57.q)={vddc} v(x1.xcol.xc57.qb)=0
.ic v(x1.xcol.xc58.q)={vddc} v(x1.xcol.xc58.qb)=0
.ic v(x1.xcol.xc59.q)={vddc} v(x1.xcol.xc59.qb)=0
.ic v(x1.xcol.xc60.q)={vddc} v(x1.xcol.xc60.qb)=0
.ic v(x1.xcol.xc61.q)={vddc} v(x1.xcol.xc61.qb)=0
.ic v(x1.xcol.xc62.q)={vddc} v(x1.xcol.xc62.qb)=0
.ic v(x1.xcol.xc63.q)=0 v(x1.xcol.xc63.qb)={vddc}
.ic v(x1.xlc1.q)=0 v(x1.xlc1.qb)={vddc}
.ic v(x1.xlc2.q)=0 v(x1.xlc2.qb)={vddc}
.ic v(x1.xlc3.q)=0 v(x1.xlc3.qb)={vddc}

* SR latch opposite to the first read, Q = 0
.ic v(x1.qp)=0 v(x1.xol.qn)={vdd}

.control
* gmb/gm of the latch half
op
let gm = abs(i(vdrain_gate) - i(vdrain_base)) / 1e-3
let gmb = abs(i(vdrain_up) - i(vdrain_down)) / (@vbody_up[dc] - @vbody_down[dc])
let ratio = gmb / gm
set body_ratio = "$&ratio"
alterparam body_ratio = $body_ratio
reset

save v(clk) v(q) v(vdd) v(vddc) i(vdd) i(vddc) v(x1.sae) v(x1.stop_b) v(x1.wl63)
+ v(x1.xcore.dl) v(x1.xcore.dlb) v(x1.xcore.xsa_sn) v(x1.xcore.xsa_snb) v(x1.out) v(x1.outb)
+ v(x1.xcol.xc48.q) v(suba) v(subb)
tran 0.02n 76n

meas tran supply find v(vdd) at=1n
meas tran vc find v(vddc) at=1n
let half = supply / 2
let iso_off = supply - 0.5

* Every measure that can fail is guarded, because a failed one voids the run.
* A read whose Q is wrong leaves its time out.

* SAE of the timed reads
meas tran sae62_low find v(x1.sae) at=20n
meas tran sae62_peak max v(x1.sae) from=20n to=24n
meas tran sae63_low find v(x1.sae) at=28n
meas tran sae63_peak max v(x1.sae) from=28n to=32n
let sae62_ok = (sae62_low lt half) * (sae62_peak gt half)
let sae63_ok = (sae63_low lt half) * (sae63_peak gt half)
if sae62_ok gt 0
  meas tran tsae62 when v(x1.sae)=$&half rise=1 from=20n
end
if sae63_ok gt 0
  meas tran tsae63 when v(x1.sae)=$&half rise=1 from=28n
end

.endc

* Q samples, edges and access times of the timed reads
.include benches/access_reads.inc

.control
* SAE to Q of the timed reads
if rise_ok * sae62_ok gt 0
  let sae_to_q_rise_ns = (tq62 - tsae62) * 1e9
  echo "sae_to_q_rise_ns = $&sae_to_q_rise_ns"
end
if fall_ok * sae63_ok gt 0
  let sae_to_q_fall_ns = (tq63 - tsae63) * 1e9
  echo "sae_to_q_fall_ns = $&sae_to_q_fall_ns"
end

* latch decision, SAE to the winning output, slower of the two reads
* Each is timed only if that output was low at SAE and high late in the phase.
let sense_ns = 0
let sense_count = 0
if sae62_ok * rise_ok gt 0
  meas tran out62_sae find v(x1.out) at=$&tsae62
  meas tran out62_late find v(x1.out) at=23.5n
  if (out62_sae lt half) * (out62_late gt half) gt 0
    meas tran tout62 when v(x1.out)=$&half rise=1 from=$&tsae62
    let sense_ns = (tout62 - tsae62) * 1e9
    let sense_count = sense_count + 1
  end
end
if sae63_ok * fall_ok gt 0
  meas tran outb63_sae find v(x1.outb) at=$&tsae63
  meas tran outb63_late find v(x1.outb) at=31.5n
  if (outb63_sae lt half) * (outb63_late gt half) gt 0
    meas tran toutb63 when v(x1.outb)=$&half rise=1 from=$&tsae63
    if (toutb63 - tsae63) * 1e9 gt sense_ns
      let sense_ns = (toutb63 - tsae63) * 1e9
    end
    let sense_count = sense_count + 1
  end
end
if sense_count eq 2
  echo "sense_ns = $&sense_ns"
end

* SAE and split of the row-63 read
* The isolation PMOS of the data line that stays high has its source near VDDP
* and a threshold near 0.5 V, so it stops passing signal once SAE is 0.5 V below
* the supply. The latch decides on the inner split at that moment.
* The inner nodes carry their names in the extracted core (xsa_sn), where the
* schematic would have xsa.sn.
if sae63_ok gt 0
  let sae_ns = (tsae63 - tclk63) * 1e9
  meas tran dl find v(x1.xcore.dl) at=$&tsae63
  meas tran dlb find v(x1.xcore.dlb) at=$&tsae63
  let split_mv = (dlb - dl) * 1000
  echo "sae_ns = $&sae_ns"
  echo "split_mv = $&split_mv"
  if sae63_peak gt iso_off
    meas tran tiso63 when v(x1.sae)=$&iso_off rise=1 from=28n
    meas tran sn find v(x1.xcore.xsa_sn) at=$&tiso63
    meas tran snb find v(x1.xcore.xsa_snb) at=$&tiso63
    let split_inner_mv = (snb - sn) * 1000
    echo "split_inner_mv = $&split_inner_mv"
  end
end

* wordline stop of the row-63 read, replica trip to the far end of WL63
meas tran stop_high find v(x1.stop_b) at=28n
meas tran stop_low min v(x1.stop_b) from=28n to=32n
if (stop_high gt half) * (stop_low lt half) gt 0
  meas tran ttrip when v(x1.stop_b)=$&half fall=1 from=28n
  meas tran wl_at_trip find v(x1.wl63) at=$&ttrip
  meas tran wl_end find v(x1.wl63) at=35.8n
  if (wl_at_trip gt half) * (wl_end lt half) gt 0
    meas tran twl_fall when v(x1.wl63)=$&half fall=1 from=$&ttrip
    let trip_to_wl_fall_ns = (twl_fall - ttrip) * 1e9
    echo "trip_to_wl_fall_ns = $&trip_to_wl_fall_ns"
  end
end

* Reads against the offset
* The row-63 read leaves Q at 0, so each read is judged by its winning
* sense-amplifier output late in the high phase as well as by Q.
meas tran out36 find v(x1.out) at=39.5n
meas tran outb36 find v(x1.outb) at=39.5n
meas tran q36 find v(q) at=43.8n
meas tran out44 find v(x1.out) at=47.5n
meas tran outb44 find v(x1.outb) at=47.5n
meas tran q44 find v(q) at=51.8n
let offset63_ok = (outb36 gt half) * (out36 lt half) * (q36 lt half)
let offset62_ok = (out44 gt half) * (outb44 lt half) * (q44 gt half)
let offset_read_ok = offset63_ok * offset62_ok
echo "offset_read_ok = $&offset_read_ok"

* applied bias, positive when it opposes both reads, and the shift it predicts
meas tran suba36 find v(suba) at=36.5n
meas tran subb36 find v(subb) at=36.5n
meas tran suba44 find v(suba) at=44.5n
meas tran subb44 find v(subb) at=44.5n
let offset_bias_mv = ((suba44 - subb44) - (suba36 - subb36)) / 2 * 1000
let gmb_over_gm = $body_ratio
let offset_shift_mv = offset_bias_mv * gmb_over_gm
echo "gmb_over_gm = $&gmb_over_gm"
echo "offset_bias_mv = $&offset_bias_mv"
echo "offset_shift_mv = $&offset_shift_mv"

* latch decision against the offset, slower of the two reads
meas tran sae36_low find v(x1.sae) at=36n
meas tran sae36_peak max v(x1.sae) from=36n to=40n
meas tran sae44_low find v(x1.sae) at=44n
meas tran sae44_peak max v(x1.sae) from=44n to=48n
let sae36_ok = (sae36_low lt half) * (sae36_peak gt half)
let sae44_ok = (sae44_low lt half) * (sae44_peak gt half)
if offset_read_ok * sae36_ok * sae44_ok gt 0
  meas tran tsae36 when v(x1.sae)=$&half rise=1 from=36n
  meas tran tsae44 when v(x1.sae)=$&half rise=1 from=44n
  meas tran outb36_sae find v(x1.outb) at=$&tsae36
  meas tran out44_sae find v(x1.out) at=$&tsae44
  if (outb36_sae lt half) * (out44_sae lt half) gt 0
    meas tran toutb36 when v(x1.outb)=$&half rise=1 from=$&tsae36
    meas tran tout44 when v(x1.out)=$&half rise=1 from=$&tsae44
    let offset_sense_ns = (toutb36 - tsae36) * 1e9
    if (tout44 - tsae44) * 1e9 gt offset_sense_ns
      let offset_sense_ns = (tout44 - tsae44) * 1e9
    end
    echo "offset_sense_ns = $&offset_sense_ns"
  end
end

* Energy from VDD and VDDC
meas tran evdd integ i(vdd) from=28n to=36n
meas tran evddc integ i(vddc) from=28n to=36n
let energy_vdd_pj = -evdd * supply * 1e12
let energy_vddc_pj = -evddc * vc * 1e12
let energy_pj = energy_vdd_pj + energy_vddc_pj
meas tran evdd_change integ i(vdd) from=52n to=60n
meas tran evddc_change integ i(vddc) from=52n to=60n
let energy_change_pj = -(evdd_change * supply + evddc_change * vc) * 1e12
meas tran evdd_write integ i(vdd) from=68n to=76n
meas tran evddc_write integ i(vddc) from=68n to=76n
let energy_write_pj = -(evdd_write * supply + evddc_write * vc) * 1e12
echo "energy_pj = $&energy_pj"
echo "energy_vdd_pj = $&energy_vdd_pj"
echo "energy_vddc_pj = $&energy_vddc_pj"
echo "energy_change_pj = $&energy_change_pj"
echo "energy_write_pj = $&energy_write_pj"

* write check, the cell holds 0 after the write
* Q is not defined in a write cycle. The sense amplifier is not enabled, but at
* ff the written data line pulls one latch node below its output inverter's
* trip and Q follows the written bit, so Q is printed and not judged.
meas tran q48 find v(q) at=67.8n
meas tran cell48 find v(x1.xcol.xc48.q) at=75.8n
meas tran q_write find v(q) at=75.8n
let write_ok = (q48 gt half) * (cell48 lt vc / 2)
let q_after_write_v = q_write
echo "write_ok = $&write_ok"
echo "q_after_write_v = $&q_after_write_v"
.endc
.end
