Power block wake, read and sleep bench

.param vpark=0
.param tpd=0.2n tread=10n tsleep=20n twake=1220n

* Supplies and power-down
Vdd vdd 0 {vdd}
Vpd pdsrc 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.1n} 0 {tsleep} 0 {tsleep+0.1n} {vdd} {twake} {vdd} {twake+0.1n} 0)
Rpd pdsrc pd 200

* Rest of the periphery on VDDP
Cper vddp 0 1p
Rper vddp 0 3k

* QP and RBLOK follow VDDP. RBLOK falls for 2 ns to stand for a read.
Vqp qpctl 0 1
Vrb rbctl 0 pwl(0 1 {tread} 1 {tread+0.1n} 0 {tread+2n} 0 {tread+2.1n} 1)
Bqp qp 0 v = v(vddp)*v(qpctl)
Brb rblok 0 v = v(vddp)*v(rbctl)

* Output loads
Cq q 0 10f
Crdy rdy 0 10f
Cpdc pdc 0 20f

Xpower pd vdd vddp qp rblok flag_en q rdy pdc 0 power

* Static trip
* A second copy sees VDDP ramp from 80% to 100% of VDD over 300 ns, so its detector trips
* without the divider lag that hides an early trip in the wakes.
Vddt vddt 0 {vdd}
Vpdt pdt 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vrampt vddpt 0 pwl(0 {0.8*vdd} 2n {0.8*vdd} 302n {vdd})
Xtrip pdt vddt vddpt vddpt vddpt flag_ent qt rdyt pdct 0 power

.ic v(vddp)={vpark}

.control
set num_threads=1
save v(vdd) v(pd) v(vddp) v(rdy) v(q) v(pdc) v(xpower.en) i(vdd) v(vddpt) v(rdyt)

* wake from 0 V
tran 5p 10n
let vsup = v(vdd)[0]
let vh = 0.5*vsup
meas tran tpd1 when v(pd)=$&vh fall=1
meas tran trdy1 when v(rdy)=$&vh rise=1
let v90 = 0.9*vsup
meas tran t90 when v(vddp)=$&v90 rise=1
let vddp90_ns = (t90-tpd1)*1e9
echo "vddp90_ns = $&vddp90_ns"
meas tran vddp1 find v(vddp) at=trdy1
let pct1 = 100*vddp1/vsup
let ns1 = (trdy1-tpd1)*1e9
echo "wake1_vddp_pct = $&pct1"
echo "wake1_rdy_ns = $&ns1"
meas tran enend find v(xpower.en) at=9.9n
echo "detector_en_after_rdy_v = $&enend"
meas tran qwake find v(q) at=9.9n
echo "q_awake_v = $&qwake"
set keep_pct1 = $&pct1
set keep_ns1 = $&ns1

* wake from VDDP parked at 1.1 V
alterparam vpark=1.1
reset
tran 5p 10n
let vsup = v(vdd)[0]
let vh = 0.5*vsup
meas tran vstart2 find v(vddp) at=0.2n
meas tran tpd2 when v(pd)=$&vh fall=1
meas tran trdy2 when v(rdy)=$&vh rise=1
meas tran vddp2 find v(vddp) at=trdy2
let pct2 = 100*vddp2/vsup
let ns2 = (trdy2-tpd2)*1e9
echo "wake2_vstart_v = $&vstart2"
echo "wake2_vddp_pct = $&pct2"
echo "wake2_rdy_ns = $&ns2"

* worst of the two wakes
let pct1 = $keep_pct1
let ns1 = $keep_ns1
let vddp_at_rdy_pct = pct1
if pct2 lt pct1
  let vddp_at_rdy_pct = pct2
end
let rdy_ns = ns1
if ns2 gt ns1
  let rdy_ns = ns2
end
echo "vddp_at_rdy_pct = $&vddp_at_rdy_pct"
echo "rdy_ns = $&rdy_ns"

* wake, read, long power-down and wake again
alterparam vpark=0
reset
tran 5p 1240n 0 0.5n
let vsup = v(vdd)[0]
let vh = 0.5*vsup

* RDY falls inside the read window
* A RDY that never rose also counts as a drop.
let above = v(rdy) ge vh
let npts = length(above)
let before = above[0,npts-2]
let after = above[1,npts-1]
let tafter = time[1,npts-1]
let window = (tafter ge 9.5n) * (tafter le 16n)
let falls = (before gt after) * window
let rdy_drops = mean(falls)*length(falls)
meas tran rdymin min v(rdy) from=9.5n to=16n
if rdymin lt vh
  if rdy_drops lt 1
    let rdy_drops = 1
  end
end
echo "rdy_drops = $&rdy_drops"
echo "rdy_min_read_v = $&rdymin"

* sleep current and parked VDDP, last 100 ns before release
meas tran ivdd avg i(vdd) from=1120n to=1220n
meas tran ivdd_early avg i(vdd) from=1020n to=1120n
meas tran vpk find v(vddp) at=1220n
meas tran qsleep find v(q) at=1220n
let ipd_ua = -1e6*ivdd
let ipd_slope_ua = -1e6*(ivdd-ivdd_early)
echo "ipd_ua = $&ipd_ua"
echo "ipd_slope_ua_per_100ns = $&ipd_slope_ua"
echo "vddp_parked_v = $&vpk"
meas tran pdcsleep find v(pdc) at=1220n
echo "q_sleep_v = $&qsleep"
echo "pdc_sleep_v = $&pdcsleep"

* static trip of the second copy
meas tran ttrip when v(rdyt)=$&vh rise=1
meas tran vtrip find v(vddpt) at=ttrip
let trip_pct = 100*vtrip/vsup
echo "trip_pct = $&trip_pct"

* second wake
meas tran tpd3 when v(pd)=$&vh fall=2
meas tran trdy3 when v(rdy)=$&vh rise=2
meas tran vddp3 find v(vddp) at=trdy3
let pct3 = 100*vddp3/vsup
let ns3 = (trdy3-tpd3)*1e9
echo "rewake_vddp_pct = $&pct3"
echo "rewake_rdy_ns = $&ns3"
.endc
.end
