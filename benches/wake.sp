Vilsa wake bench: power-down release to the first correct read, three wakes
.include circuits/column.spice
.include circuits/column_core.spice
.include circuits/readpath.spice

* per-wake settings, changed by alterparam before each transient
.param vpark=0 d63=1
.param tpd=1n

* supplies
Vdd vdd 0 {vdd}
Vddc vddc 0 {vddc}

* power-down released at tpd
Vpd pds 0 pwl(0 {vdd} {tpd-0.05n} {vdd} {tpd+0.05n} 0)
Rpd pds pd 200

* time since RDY rose, 1 V per ns
* The timer latches once it has started, so a later drop of RDY cannot stop the clock.
Btimer 0 tr I = 1e-3*max(u(v(rdy)-{0.5*vdd}), u(v(tr)-0.02))
Ctimer tr 0 1p
Rtimer tr 0 1e12

* clock from RDY: 4 ns high, 4 ns low, 4 ns high
* A B-source pwl extrapolates its end segments, so both ends are flat.
Bclk clks 0 V = pwl(v(tr), -1,0, 0,0, 0.1,{vdd}, 4,{vdd}, 4.1,0, 8,0, 8.1,{vdd}, 12,{vdd}, 12.1,0, 100,0)
Rclk clks clk 100

* row 63 (111111), then row 62 (111110) in the low phase, column 0, read
* The address is low in power-down and rises with the release of PD. An input held
* high in power-down feeds VDDP through the control's input latches.
Vhigh highs 0 pwl(0 0 {tpd-0.05n} 0 {tpd+0.05n} {vdd})
Rhigh highs high 100
Ba0 a0s 0 V = v(highs)*pwl(v(tr), -1,1, 6,1, 6.1,0, 100,0)
Ra0 a0s a0 100
Vlow low 0 0

* Worst background for the first read: every other row stores the value
* opposite to row 63.
Vbg bg 0 {vddc*(1-d63)}
Vbgb bgb 0 {vddc*d63}

X1 vdd vddc 0 0 0 0 clk high high high high high a0 low low low high low low low
+ low low low low low pd itest q rdy bg bgb readpath

* stored data: row 63 and the load columns hold d63, rows 48 to 62 the opposite
.ic v(x1.xcol.xc48.q)={vddc*(1-d63)} v(x1.xcol.xc48.qb)={vddc*d63}
.ic v(x1.xcol.xc49.q)={vddc*(1-d63)} v(x1.xcol.xc49.qb)={vddc*d63}
.ic v(x1.xcol.xc50.q)={vddc*(1-d63)} v(x1.xcol.xc50.qb)={vddc*d63}
.ic v(x1.xcol.xc51.q)={vddc*(1-d63)} v(x1.xcol.xc51.qb)={vddc*d63}
.ic v(x1.xcol.xc52.q)={vddc*(1-d63)} v(x1.xcol.xc52.qb)={vddc*d63}
.ic v(x1.xcol.xc53.q)={vddc*(1-d63)} v(x1.xcol.xc53.qb)={vddc*d63}
.ic v(x1.xcol.xc54.q)={vddc*(1-d63)} v(x1.xcol.xc54.qb)={vddc*d63}
.ic v(x1.xcol.xc55.q)={vddc*(1-d63)} v(x1.xcol.xc55.qb)={vddc*d63}
.ic v(x1.xcol.xc56.q)={vddc*(1-d63)} v(x1.xcol.xc56.qb)={vddc*d63}
.ic v(x1.xcol.xc57.q)={vddc*(1-d63)} v(x1.xcol.xc57.qb)={vddc*d63}
.ic v(x1.xcol.xc58.q)={vddc*(1-d63)} v(x1.xcol.xc58.qb)={vddc*d63}
.ic v(x1.xcol.xc59.q)={vddc*(1-d63)} v(x1.xcol.xc59.qb)={vddc*d63}
.ic v(x1.xcol.xc60.q)={vddc*(1-d63)} v(x1.xcol.xc60.qb)={vddc*d63}
.ic v(x1.xcol.xc61.q)={vddc*(1-d63)} v(x1.xcol.xc61.qb)={vddc*d63}
.ic v(x1.xcol.xc62.q)={vddc*(1-d63)} v(x1.xcol.xc62.qb)={vddc*d63}
.ic v(x1.xcol.xc63.q)={vddc*d63} v(x1.xcol.xc63.qb)={vddc*(1-d63)}
.ic v(x1.xlc1.q)={vddc*d63} v(x1.xlc1.qb)={vddc*(1-d63)}
.ic v(x1.xlc2.q)={vddc*d63} v(x1.xlc2.qb)={vddc*(1-d63)}
.ic v(x1.xlc3.q)={vddc*d63} v(x1.xlc3.qb)={vddc*(1-d63)}

* power-down state: VDDP, bitlines, data lines and replica bitline at vpark
.ic v(x1.vddp)={vpark} v(x1.xrt.rbl)={vpark}
.ic v(x1.bl0)={vpark} v(x1.blb0)={vpark} v(x1.xcol.blf)={vpark} v(x1.xcol.blbf)={vpark}
.ic v(x1.bl1)={vpark} v(x1.blb1)={vpark} v(x1.blf1)={vpark} v(x1.blbf1)={vpark}
.ic v(x1.bl2)={vpark} v(x1.blb2)={vpark} v(x1.blf2)={vpark} v(x1.blbf2)={vpark}
.ic v(x1.bl3)={vpark} v(x1.blb3)={vpark} v(x1.blf3)={vpark} v(x1.blbf3)={vpark}
.ic v(x1.xcore.dl)={vpark} v(x1.xcore.dlb)={vpark}
.ic v(tr)=0

.control
* wakes a and b from a long sleep, c from VDDP parked at 1.1 V
set parks = ( 0 0 1.1 )
set datas = ( 1 0 0 )

let wake_worst = 0
let pct_low = 1000
let rdy_drops = 0
let first_read_ok = 0
let k = 0

foreach case a b c
  let k = k + 1
  set kk = "$&k"
  alterparam vpark = $parks[$kk]
  alterparam d63 = $datas[$kk]
  reset
  save v(pd) v(clk) v(q) v(rdy) v(x1.vddp) v(x1.out) v(x1.outb) v(vdd)
  tran 0.05n 24n

  let vsup = v(vdd)[0]
  let vh = 0.5*vsup
  let expect = $datas[$kk]

  * edges
  let tpd = -1
  let tclk1 = -1
  let tclk2 = -1
  meas tran tpd when v(pd)=$&vh fall=1
  meas tran tclk1 when v(clk)=$&vh rise=1
  meas tran tclk2 when v(clk)=$&vh rise=2

  * VDDP at the first clock edge
  let vclk = -1
  meas tran vclk find v(x1.vddp) at=$&tclk1
  let pct = 100*vclk/vsup

  * sense decisions: the first output to rise past VDDP/2 after each edge
  let dout = v(x1.out) - 0.5*v(x1.vddp)
  let doutb = v(x1.outb) - 0.5*v(x1.vddp)
  let tend = time[length(time)-1]
  let tout1 = tend
  let toutb1 = tend
  let tout2 = tend
  let toutb2 = tend
  meas tran tout1 when dout=0 rise=1 from=$&tclk1 to=$&tclk2
  meas tran toutb1 when doutb=0 rise=1 from=$&tclk1 to=$&tclk2
  meas tran tout2 when dout=0 rise=1 from=$&tclk2
  meas tran toutb2 when doutb=0 rise=1 from=$&tclk2
  let tsense1 = tout1
  let read1 = 1
  if toutb1 lt tout1
    let tsense1 = toutb1
    let read1 = 0
  end
  let tsense2 = tout2
  if toutb2 lt tout2
    let tsense2 = toutb2
  end

  * Q at the end of the first cycle, and its toggle on the second read
  let qend1 = -1
  meas tran qend1 find v(q) at=$&tclk2
  let tq2 = -1
  meas tran tq2 when v(q)=$&vh cross=1 from=$&tclk2
  let qend2 = -1
  let tlate = tend - 0.2e-9
  meas tran qend2 find v(q) at=$&tlate

  * A measure that did not run leaves its preset value and fails the wake.
  let valid = (tpd gt 0) * (tclk1 gt tpd) * (tclk2 gt tclk1) * (tsense1 lt tclk2)
  let valid = valid * (tsense2 lt tend) * (tq2 gt tsense2)
  let ok = valid * (read1 eq expect) * ((qend1 gt vh) eq expect) * ((qend2 gt vh) eq (1 - expect))
  let first_read_ok = first_read_ok + ok

  let wake = 1000
  if valid gt 0
    let wake = ((tsense1 - tpd) + (tq2 - tsense2))*1e9
  end
  if wake gt wake_worst
    let wake_worst = wake
  end
  if pct lt pct_low
    let pct_low = pct
  end

  * RDY drops after its first rise
  let above = v(rdy) ge vh
  let npts = length(above)
  let before = above[0,npts-2]
  let after = above[1,npts-1]
  let falls = before gt after
  let drops = mean(falls)*length(falls)
  let rdy_drops = rdy_drops + drops

  set wake_$case = "$&wake"
  echo "case $case: vpark $parks[$kk] read $&read1 expect $&expect q1 $&qend1 q2 $&qend2 sense1 $&tsense1 latch_to_q $&tq2 - $&tsense2 drops $&drops"
end

echo "wake_ns = $&wake_worst"
echo "wake_a_ns = $wake_a"
echo "wake_b_ns = $wake_b"
echo "wake_c_ns = $wake_c"
echo "vddp_at_clk_pct = $&pct_low"
echo "rdy_drops = $&rdy_drops"
echo "first_read_ok = $&first_read_ok"
.endc
.end
