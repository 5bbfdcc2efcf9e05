Vilsa wake bench: power-down release to the first correct read, three wakes
.include circuits/column.spice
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

* clock from RDY, 4 ns high, 4 ns low and 4 ns high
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

* Q load, 20 um of wire and a flip-flop input
* The flip-flop has its own source at the VDD level, so its internal current
* stays out of the read path's figures.
CwQ q 0 3f
Xflop low q 0 0 vflop vflop q_flop sky130_fd_sc_hd__dfxtp_1
Vflop vflop 0 {vdd}

* stored data, d63 in row 63 and the load columns and the opposite in rows 48 to 62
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

* VDDP, bitlines, data lines and replica bitline at vpark in power-down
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
let bitline_low = 1000
let rdy_drops = 0
let first_read_ok = 0
let k = 0

foreach case a b c
  let k = k + 1
  set kk = "$&k"
  alterparam vpark = $parks[$kk]
  alterparam d63 = $datas[$kk]
  reset
  save v(pd) v(clk) v(q) v(rdy) v(x1.vddp) v(x1.out) v(x1.outb) v(vdd) v(x1.bl0) v(x1.blb0)
  tran 0.05n 24n

  let vsup = v(vdd)[0]
  let vh = 0.5*vsup
  let expect = $datas[$kk]

  * Every measure below is guarded, because a failed one voids the run.
  let clkhigh = v(clk) ge vh
  let n = length(clkhigh)
  let clkrises = floor(mean(clkhigh[1,n-1] gt clkhigh[0,n-2])*(n-1) + 0.5)
  let valid = 0
  let wake = 1000
  let pct = 0
  let bitline_pct = 0
  let read1 = -1
  let qend1 = -1
  let qend2 = -1
  let tsense1 = 0
  let tsense2 = 0
  let tq2 = 0
  let glitch = 0
  meas tran tpd when v(pd)=$&vh fall=1

  if clkrises ge 2
    meas tran tclk1 when v(clk)=$&vh rise=1
    meas tran tclk2 when v(clk)=$&vh rise=2
    meas tran vclk find v(x1.vddp) at=$&tclk1
    let pct = 100*vclk/vsup

    * RDY waits for VDDP and the replica bitline, not for the bitlines
    meas tran blclk find v(x1.bl0) at=$&tclk1
    meas tran blbclk find v(x1.blb0) at=$&tclk1
    let bitline_pct = 100*blclk/vclk
    if blbclk lt blclk
      let bitline_pct = 100*blbclk/vclk
    end

    * sense-amplifier outputs late in each high phase, and Q
    let tmid1 = tclk1 + 3.5e-9
    let tmid2 = tclk2 + 3.5e-9
    let dout = v(x1.out) - 0.5*v(x1.vddp)
    let doutb = v(x1.outb) - 0.5*v(x1.vddp)
    meas tran out1 find dout at=$&tmid1
    meas tran outb1 find doutb at=$&tmid1
    meas tran out2 find dout at=$&tmid2
    meas tran outb2 find doutb at=$&tmid2
    meas tran outlow1 min dout from=$&tclk1 to=$&tmid1
    meas tran outblow1 min doutb from=$&tclk1 to=$&tmid1
    meas tran outlow2 min dout from=$&tclk2 to=$&tmid2
    meas tran outblow2 min doutb from=$&tclk2 to=$&tmid2
    meas tran qend1 find v(q) at=$&tclk2
    meas tran qend2 find v(q) at=$&tmid2

    * Time a wake only if both reads resolved, opposite to each other, and Q toggled.
    * Both outputs can still be high from the power-up at the first edge, so the
    * decision is the last rise of the winning output in the high phase.
    let read1 = out1 gt outb1
    let split1 = (out1 gt 0) ne (outb1 gt 0)
    let split2 = ((out2 gt 0) ne (outb2 gt 0)) * ((out2 gt outb2) ne read1)
    let armed = read1*(outlow1 lt 0)*(outblow2 lt 0) + (1 - read1)*(outblow1 lt 0)*(outlow2 lt 0)
    let toggled = (qend1 gt vh) ne (qend2 gt vh)
    if split1 * split2 * armed * toggled gt 0
      if read1 gt 0
        meas tran tsense1 when dout=0 rise=last from=$&tclk1 to=$&tmid1
        meas tran tsense2 when doutb=0 rise=last from=$&tclk2 to=$&tmid2
      else
        meas tran tsense1 when doutb=0 rise=last from=$&tclk1 to=$&tmid1
        meas tran tsense2 when dout=0 rise=last from=$&tclk2 to=$&tmid2
      end
      meas tran tq2 when v(q)=$&vh cross=1 from=$&tclk2 to=$&tmid2
      let valid = 1
      let wake = ((tsense1 - tpd) + (tq2 - tsense2))*1e9

      * peak of the losing output around the first decision
      let tnear = tsense1 - 0.3e-9
      if read1 gt 0
        meas tran glitch max doutb from=$&tnear to=$&tmid1
      else
        meas tran glitch max dout from=$&tnear to=$&tmid1
      end
    end
  end

  let ok = valid * (read1 eq expect) * ((qend1 gt vh) eq expect)
  let first_read_ok = first_read_ok + ok
  if wake gt wake_worst
    let wake_worst = wake
  end
  if pct lt pct_low
    let pct_low = pct
  end
  if bitline_pct lt bitline_low
    let bitline_low = bitline_pct
  end

  * RDY drops after its first rise
  let above = v(rdy) ge vh
  let npts = length(above)
  let falls = above[0,npts-2] gt above[1,npts-1]
  let drops = floor(mean(falls)*length(falls) + 0.5)
  let rdy_drops = rdy_drops + drops

  set wake_$case = "$&wake"
  echo "wake $case: read $&read1 q1 $&qend1 q2 $&qend2 sense1 $&tsense1 sense2 $&tsense2 q_edge $&tq2 loser_peak $&glitch"
end

echo "wake_ns = $&wake_worst"
echo "wake_a_ns = $wake_a"
echo "wake_b_ns = $wake_b"
echo "wake_c_ns = $wake_c"
echo "vddp_at_clk_pct = $&pct_low"
echo "bitline_at_clk_pct = $&bitline_low"
echo "rdy_drops = $&rdy_drops"
echo "first_read_ok = $&first_read_ok"
.endc
.end
