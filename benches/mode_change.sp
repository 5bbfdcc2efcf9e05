Vilsa mode-change bench: power-down in a read and in a write, test mode entered in a read
.include circuits/column.spice
.include circuits/readpath.spice

* supplies
Vdd vdd 0 {vdd}
Vddc vddc 0 {vddc}
Vlow low 0 0
Vhigh high 0 {vdd}

* Cycles, 4 ns high
*    1  read row 62 (1), PD raised once WL62 is up, before SAE
*       read row 63 (0) on the rise of RDY, first after the wake
*   22  read row 63 (0), PD raised just after SAE
*       read row 62 (1) on the rise of RDY, first after the wake
*   43  write 1 to row 61 (holds 0), PD raised while WL61 is up
*       read row 63 (0) on the rise of RDY, first after the wake
*   64  read row 62 (1), TM raised once WL62 is up, before SAE
*   72  strobe in test mode, the injector pulls BLB by 37.5 mV
*   80  read row 63 (0), TM lowered 0.6 ns before the edge
* Each power-down is released 1 ns after CLK falls, and the next CLK edge
* follows the rise of RDY at once, the earliest the pins allow. The cases are
* 21 ns apart, so RDY may come up to 9 ns after a release.
Vclk_fixed clk_fixed 0 pwl(0 0 0.95n 0 1.05n {vdd} 4.95n {vdd} 5.05n 0
+ 21.95n 0 22.05n {vdd} 25.95n {vdd} 26.05n 0
+ 42.95n 0 43.05n {vdd} 46.95n {vdd} 47.05n 0
+ 63.95n 0 64.05n {vdd} 67.95n {vdd} 68.05n 0
+ 71.95n 0 72.05n {vdd} 75.95n {vdd} 76.05n 0
+ 79.95n 0 80.05n {vdd} 83.95n {vdd} 84.05n 0)
Bclk clks 0 V = v(clk_fixed) + {vdd}*(pwl(v(t_rdy1), -1,0, 0,0, 0.1,1, 4,1, 4.1,0, 1000,0)
+ + pwl(v(t_rdy2), -1,0, 0,0, 0.1,1, 4,1, 4.1,0, 1000,0)
+ + pwl(v(t_rdy3), -1,0, 0,0, 0.1,1, 4,1, 4.1,0, 1000,0))
Rclk clks clk 100

* row address, A5 to A2 high
Va1 a1s 0 pwl(0 {vdd} 41.45n {vdd} 41.55n 0 47.45n 0 47.55n {vdd})
Ra1 a1s a1 100
Va0 a0s 0 pwl(0 0 5.45n 0 5.55n {vdd} 26.45n {vdd} 26.55n 0 41.45n 0 41.55n {vdd}
+ 62.45n {vdd} 62.55n 0 76.45n 0 76.55n {vdd})
Ra0 a0s a0 100
Vwe wes 0 pwl(0 0 41.45n 0 41.55n {vdd} 47.45n {vdd} 47.55n 0)
Rwe wes we 100
Rd wes d 100

* Event timers, 1 V per ns from the event
* Each starts when its node crosses its level inside its window and then runs
* on, so every PD, TM and wake edge follows the circuit's own timing. WL62 is
* taken at half VDD, because at tt SAE follows it by only 0.2 ns.
Varm_pd1 arm_pd1 0 pwl(0 0 0.9n 0 1n 1 3.9n 1 4n 0)
Varm_pd2 arm_pd2 0 pwl(0 0 21.9n 0 22n 1 24.9n 1 25n 0)
Varm_pd3 arm_pd3 0 pwl(0 0 42.9n 0 43n 1 45.9n 1 46n 0)
Varm_tm arm_tm 0 pwl(0 0 63.9n 0 64n 1 66.9n 1 67n 0)
Varm_rdy1 arm_rdy1 0 pwl(0 0 5.9n 0 6n 1 15.9n 1 16n 0)
Varm_rdy2 arm_rdy2 0 pwl(0 0 26.9n 0 27n 1 36.9n 1 37n 0)
Varm_rdy3 arm_rdy3 0 pwl(0 0 47.9n 0 48n 1 57.9n 1 58n 0)
Bpd1 0 t_pd1 I = 1e-3*max(u(v(x1.wl62)-{0.5*vdd})*u(v(arm_pd1)-0.5), u(v(t_pd1)-0.02))
Bpd2 0 t_pd2 I = 1e-3*max(u(v(x1.sae)-{0.9*vdd})*u(v(arm_pd2)-0.5), u(v(t_pd2)-0.02))
Bpd3 0 t_pd3 I = 1e-3*max(u(v(x1.wl61)-{0.9*vdd})*u(v(arm_pd3)-0.5), u(v(t_pd3)-0.02))
Btm 0 t_tm I = 1e-3*max(u(v(x1.wl62)-{0.5*vdd})*u(v(arm_tm)-0.5), u(v(t_tm)-0.02))
Brdy1 0 t_rdy1 I = 1e-3*max(u(v(rdy)-{0.5*vdd})*u(v(arm_rdy1)-0.5), u(v(t_rdy1)-0.02))
Brdy2 0 t_rdy2 I = 1e-3*max(u(v(rdy)-{0.5*vdd})*u(v(arm_rdy2)-0.5), u(v(t_rdy2)-0.02))
Brdy3 0 t_rdy3 I = 1e-3*max(u(v(rdy)-{0.5*vdd})*u(v(arm_rdy3)-0.5), u(v(t_rdy3)-0.02))
Ct_pd1 t_pd1 0 1p
Ct_pd2 t_pd2 0 1p
Ct_pd3 t_pd3 0 1p
Ct_tm t_tm 0 1p
Ct_rdy1 t_rdy1 0 1p
Ct_rdy2 t_rdy2 0 1p
Ct_rdy3 t_rdy3 0 1p
Rt_pd1 t_pd1 0 1e12
Rt_pd2 t_pd2 0 1e12
Rt_pd3 t_pd3 0 1e12
Rt_tm t_tm 0 1e12
Rt_rdy1 t_rdy1 0 1e12
Rt_rdy2 t_rdy2 0 1e12
Rt_rdy3 t_rdy3 0 1e12

* power-down, 50 ps edges, released at 6, 27 and 48 ns
* A B-source pwl extrapolates its end segments, so both ends are flat.
Vrelease1 release1 0 pwl(0 1 5.95n 1 6.05n 0)
Vrelease2 release2 0 pwl(0 1 26.95n 1 27.05n 0)
Vrelease3 release3 0 pwl(0 1 47.95n 1 48.05n 0)
Bpd pds 0 V = {vdd}*(v(release1)*pwl(v(t_pd1), -1,0, 0.01,0, 0.06,1, 1000,1)
+ + v(release2)*pwl(v(t_pd2), -1,0, 0.01,0, 0.06,1, 1000,1)
+ + v(release3)*pwl(v(t_pd3), -1,0, 0.01,0, 0.06,1, 1000,1))
Rpd pds pd 200

* test mode, lowered at 79.4 ns, with the tester's 5 uA on ITEST while it is on
Vtm_end tm_end 0 pwl(0 1 79.35n 1 79.45n 0)
Btms tms 0 V = {vdd}*v(tm_end)*pwl(v(t_tm), -1,0, 0.01,0, 0.06,1, 1000,1)
Rtm tms tm 200
Bitest itest 0 I = 5u*v(tm)/{vdd}

* A5 to A2 high, column 0, CODE 11111
X1 vdd vddc 0 0 0 0 clk high high high high a1 a0 low low low high we d tm
+ high high high high high pd itest q rdy bg bgb readpath
Vbg bg 0 {vddc}
Vbgb bgb 0 0

* Q load, 20 um of wire and a flip-flop input
CwQ q 0 3f
Xflop low q 0 0 vflop vflop q_flop sky130_fd_sc_hd__dfxtp_1
Vflop vflop 0 {vdd}

* stored data, 1 in even rows and 0 in odd rows, 1 in the load cells
.ic v(x1.xcol.xc48.q)={vddc} v(x1.xcol.xc48.qb)=0
.ic v(x1.xcol.xc49.q)=0 v(x1.xcol.xc49.qb)={vddc}
.ic v(x1.xcol.xc50.q)={vddc} v(x1.xcol.xc50.qb)=0
.ic v(x1.xcol.xc51.q)=0 v(x1.xcol.xc51.qb)={vddc}
.ic v(x1.xcol.xc52.q)={vddc} v(x1.xcol.xc52.qb)=0
.ic v(x1.xcol.xc53.q)=0 v(x1.xcol.xc53.qb)={vddc}
.ic v(x1.xcol.xc54.q)={vddc} v(x1.xcol.xc54.qb)=0
.ic v(x1.xcol.xc55.q)=0 v(x1.xcol.xc55.qb)={vddc}
.ic v(x1.xcol.xc56.q)={vddc} v(x1.xcol.xc56.qb)=0
.ic v(x1.xcol.xc57.q)=0 v(x1.xcol.xc57.qb)={vddc}
.ic v(x1.xcol.xc58.q)={vddc} v(x1.xcol.xc58.qb)=0
.ic v(x1.xcol.xc59.q)=0 v(x1.xcol.xc59.qb)={vddc}
.ic v(x1.xcol.xc60.q)={vddc} v(x1.xcol.xc60.qb)=0
.ic v(x1.xcol.xc61.q)=0 v(x1.xcol.xc61.qb)={vddc}
.ic v(x1.xcol.xc62.q)={vddc} v(x1.xcol.xc62.qb)=0
.ic v(x1.xcol.xc63.q)=0 v(x1.xcol.xc63.qb)={vddc}
.ic v(x1.xlc1.q)={vddc} v(x1.xlc1.qb)=0
.ic v(x1.xlc2.q)={vddc} v(x1.xlc2.qb)=0
.ic v(x1.xlc3.q)={vddc} v(x1.xlc3.qb)=0

* Q = 1 from an earlier read, RDY latched
.ic v(x1.qp)={vdd} v(x1.xol.qn)=0
.ic v(x1.xpwr.lat)={vdd} v(x1.xpwr.lat_b)=0
.ic v(t_pd1)=0 v(t_pd2)=0 v(t_pd3)=0 v(t_tm)=0 v(t_rdy1)=0 v(t_rdy2)=0 v(t_rdy3)=0

.control
save v(vdd) v(clk) v(pd) v(tm) v(q) v(rdy) v(x1.vddp) v(x1.sae) v(x1.wl61) v(x1.wl62)
+ v(x1.xcol.xc48.q) v(x1.xcol.xc48.qb) v(x1.xcol.xc49.q) v(x1.xcol.xc49.qb)
+ v(x1.xcol.xc50.q) v(x1.xcol.xc50.qb) v(x1.xcol.xc51.q) v(x1.xcol.xc51.qb)
+ v(x1.xcol.xc52.q) v(x1.xcol.xc52.qb) v(x1.xcol.xc53.q) v(x1.xcol.xc53.qb)
+ v(x1.xcol.xc54.q) v(x1.xcol.xc54.qb) v(x1.xcol.xc55.q) v(x1.xcol.xc55.qb)
+ v(x1.xcol.xc56.q) v(x1.xcol.xc56.qb) v(x1.xcol.xc57.q) v(x1.xcol.xc57.qb)
+ v(x1.xcol.xc58.q) v(x1.xcol.xc58.qb) v(x1.xcol.xc59.q) v(x1.xcol.xc59.qb)
+ v(x1.xcol.xc60.q) v(x1.xcol.xc60.qb) v(x1.xcol.xc61.q) v(x1.xcol.xc61.qb)
+ v(x1.xcol.xc62.q) v(x1.xcol.xc62.qb) v(x1.xcol.xc63.q) v(x1.xcol.xc63.qb)
+ v(x1.xlc1.q) v(x1.xlc1.qb) v(x1.xlc2.q) v(x1.xlc2.qb) v(x1.xlc3.q) v(x1.xlc3.qb)
tran 0.02n 84.2n

meas tran supply find v(vdd) at=1n
let vh = supply/2
let vlow = supply/10

* Every measure that can fail is guarded, because a failed one voids the run.
* A case whose edge is missing counts as failed and leaves its times out.

* Event placement
* PD1 and TM must land between the wordline's rise and SAE, PD2 after SAE in
* the high phase, and PD3 while WL61 is still up.
let events_in_window = 0
let t_pd = vector(3)
let pd_seen = vector(3)
let t_pd[0] = 0
let t_pd[1] = 0
let t_pd[2] = 0
let pd_seen[0] = 0
let pd_seen[1] = 0
let pd_seen[2] = 0

meas tran pd1_peak max v(pd) from=1n to=5n
meas tran sae1_peak max v(x1.sae) from=1n to=4.9n
if (pd1_peak gt vh) * (sae1_peak gt vh) gt 0
  meas tran tpd1 when v(pd)=$&vh rise=1 from=1n
  meas tran twl1 when v(x1.wl62)=$&vh rise=1 from=1n
  meas tran tsae1 when v(x1.sae)=$&vh rise=1 from=1n
  let t_pd[0] = tpd1
  let pd_seen[0] = 1
  let pd_read_after_clk_ns = (tpd1 - 1e-9)*1e9
  let pd_read_after_wl_ns = (tpd1 - twl1)*1e9
  let pd_read_before_sae_ns = (tsae1 - tpd1)*1e9
  echo "pd_read_after_clk_ns = $&pd_read_after_clk_ns"
  echo "pd_read_after_wl_ns = $&pd_read_after_wl_ns"
  echo "pd_read_before_sae_ns = $&pd_read_before_sae_ns"
  let events_in_window = events_in_window + (tpd1 gt twl1)*(tsae1 gt tpd1)
end

meas tran pd2_peak max v(pd) from=22n to=26n
meas tran sae2_peak max v(x1.sae) from=22n to=25.9n
if (pd2_peak gt vh) * (sae2_peak gt vh) gt 0
  meas tran tpd2 when v(pd)=$&vh rise=1 from=22n
  meas tran tsae2 when v(x1.sae)=$&vh rise=1 from=22n
  let t_pd[1] = tpd2
  let pd_seen[1] = 1
  let pd_sae_after_sae_ns = (tpd2 - tsae2)*1e9
  echo "pd_sae_after_sae_ns = $&pd_sae_after_sae_ns"
  let events_in_window = events_in_window + (tpd2 gt tsae2)*(tpd2 lt 25.9e-9)
end

meas tran pd3_peak max v(pd) from=43n to=47n
meas tran wl3_peak max v(x1.wl61) from=43n to=46.9n
if (pd3_peak gt vh) * (wl3_peak gt vh) gt 0
  meas tran tpd3 when v(pd)=$&vh rise=1 from=43n
  meas tran twl3 when v(x1.wl61)=$&vh rise=1 from=43n
  meas tran wl3_at_pd find v(x1.wl61) at=$&tpd3
  let t_pd[2] = tpd3
  let pd_seen[2] = 1
  let pd_write_after_wl_ns = (tpd3 - twl3)*1e9
  echo "pd_write_after_wl_ns = $&pd_write_after_wl_ns"
  let events_in_window = events_in_window + (wl3_at_pd gt vh)*(tpd3 lt 46.9e-9)
end

meas tran tm_peak max v(tm) from=64n to=68n
meas tran sae4_peak max v(x1.sae) from=64n to=67.9n
if (tm_peak gt vh) * (sae4_peak gt vh) gt 0
  meas tran ttm when v(tm)=$&vh rise=1 from=64n
  meas tran twl4 when v(x1.wl62)=$&vh rise=1 from=64n
  meas tran tsae4 when v(x1.sae)=$&vh rise=1 from=64n
  let tm_after_wl_ns = (ttm - twl4)*1e9
  let tm_before_sae_ns = (tsae4 - ttm)*1e9
  echo "tm_after_wl_ns = $&tm_after_wl_ns"
  echo "tm_before_sae_ns = $&tm_before_sae_ns"
  let events_in_window = events_in_window + (ttm gt twl4)*(tsae4 gt ttm)
end
echo "events_in_window = $&events_in_window"

* Outputs in power-down
* Q and RDY are sampled over the whole power-down from 1 ns after PD rose
* until its release, and both must stay below 10% of VDD.
set releases = ( 5.95e-9 26.95e-9 47.95e-9 )
let pd_outputs_low = 0
let vddp_pd_min_pct = 100
let k = 0
while k lt 3
  let kk = k + 1
  set kn = "$&kk"
  if pd_seen[k] gt 0
    let tfrom = t_pd[k] + 1e-9
    let tto = $releases[$kn]
    meas tran qpd max v(q) from=$&tfrom to=$&tto
    meas tran rdypd max v(rdy) from=$&tfrom to=$&tto
    meas tran pdpd min v(pd) from=$&tfrom to=$&tto
    meas tran vddppd min v(x1.vddp) from=$&tfrom to=$&tto
    let pd_outputs_low = pd_outputs_low + (qpd lt vlow)*(rdypd lt vlow)*(pdpd gt vh)
    if 100*vddppd/supply lt vddp_pd_min_pct
      let vddp_pd_min_pct = 100*vddppd/supply
    end
  end
  let k = k + 1
end
echo "pd_sample_after_ns = 1"
echo "pd_outputs_low = $&pd_outputs_low"
echo "vddp_pd_min_pct = $&vddp_pd_min_pct"

* First reads after each wake and after test mode
* A read counts only if Q before its edge held the opposite value, so a stale
* Q cannot pass. After a wake it also needs RDY to have risen before CLK, and
* its high phase must end 3 ns before the next case starts.
set starts = ( 6.05e-9 27.05e-9 48.05e-9 79.5e-9 )
set falls = ( 5e-9 26e-9 47e-9 76e-9 )
set nexts = ( 22e-9 43e-9 64e-9 1 )
set wakes = ( 1 1 1 0 )
set expects = ( 0 1 0 0 )
let reads_after_ok = 0
let rdy_after_release_ns = 0
let wake_low_phase_ns = 1000
let read_after_ns = 0
let k = 0
while k lt 4
  let kk = k + 1
  set kn = "$&kk"
  let tstart = $starts[$kn]
  let tfall = $falls[$kn]
  let tnext = $nexts[$kn]
  let twindow = tstart + 10e-9
  let wake = $wakes[$kn]
  let expect = $expects[$kn]
  let ok = 0
  meas tran clk_start find v(clk) at=$&tstart
  meas tran clk_peak max v(clk) from=$&tstart to=$&twindow
  if (clk_start lt vh)*(clk_peak gt vh) gt 0
    meas tran tedge when v(clk)=$&vh rise=1 from=$&tstart
    let tbefore = tedge - 0.05e-9
    let tend = tedge + 3.8e-9
    meas tran qbefore find v(q) at=$&tbefore
    meas tran qafter find v(q) at=$&tend
    let ready = 1
    if wake gt 0
      meas tran rdy_at_release find v(rdy) at=$&tstart
      meas tran rdy_by_edge max v(rdy) from=$&tstart to=$&tedge
      let ready = (rdy_at_release lt vh)*(rdy_by_edge gt vh)*(tnext - tedge gt 7e-9)
      if ready gt 0
        meas tran trdy when v(rdy)=$&vh rise=1 from=$&tstart
        if (trdy - tstart)*1e9 gt rdy_after_release_ns
          let rdy_after_release_ns = (trdy - tstart)*1e9
        end
        if (tedge - tfall)*1e9 lt wake_low_phase_ns
          let wake_low_phase_ns = (tedge - tfall)*1e9
        end
      end
    end
    let fresh = (qbefore gt vh) ne expect
    let right = (qafter gt vh) eq expect
    let ok = ready*fresh*right
    if ok gt 0
      meas tran tq when v(q)=$&vh cross=1 from=$&tedge
      if (tq - tedge)*1e9 gt read_after_ns
        let read_after_ns = (tq - tedge)*1e9
      end
    end
    echo "read $&kk: edge $&tedge, q before $&qbefore, q at end $&qafter, ready $&ready"
  end
  let reads_after_ok = reads_after_ok + ok
  let k = k + 1
end
echo "reads_after_ok = $&reads_after_ok"
if reads_after_ok eq 4
  echo "rdy_after_release_ns = $&rdy_after_release_ns"
  echo "wake_low_phase_ns = $&wake_low_phase_ns"
  echo "read_after_ns = $&read_after_ns"
end

* Stored cells at the end
* Row 61 is the written cell and is left out of the count.
let n = length(v(q))
let cells_kept = 0
foreach row 48 49 50 51 52 53 54 55 56 57 58 59 60 62 63
  let stored = v(x1.xcol.xc{$row}.q)[n-1] - v(x1.xcol.xc{$row}.qb)[n-1]
  let even = 1 - ($row - 2*floor($row/2))
  let cells_kept = cells_kept + ((stored gt 0) eq even)
end
foreach cell xlc1 xlc2 xlc3
  let stored = v(x1.{$cell}.q)[n-1] - v(x1.{$cell}.qb)[n-1]
  let cells_kept = cells_kept + (stored gt 0)
end
let written = v(x1.xcol.xc61.q)[n-1] - v(x1.xcol.xc61.qb)[n-1]
let written_cell = written gt 0
echo "cells_kept = $&cells_kept"
echo "written_cell = $&written_cell"
.endc
.end
