Vilsa access bench: read row 62, then row 63 with the opposite value
.include circuits/column.spice
.include circuits/column_core.spice
.include circuits/readpath.spice

* supplies
Vdd vdd 0 {vdd}
Vddc vddc 0 {vddc}

* clock, 4 ns high, rising at 20, 28 and 36 ns
Vclk clks 0 pulse(0 {vdd} 19.95n 0.1n 0.1n 3.9n 8n)
Rclk clks clk 100

* row 62 (111110), then row 63 (111111), column 0, read
Va1 a1s 0 {vdd}
Ra1 a1s a1 100
Va0 a0s 0 pwl(0 0 25.95n 0 26.05n {vdd})
Ra0 a0s a0 100
Vcol0 col0s 0 {vdd}
Rcol0 col0s col0 100
Vlow low 0 0

* Worst background: every other row stores the value opposite to row 63, so
* the undrawn rows leak onto the bitline that must stay high.
Vbg bg 0 {vddc}
Vbgb bgb 0 0

X1 vdd vddc 0 0 0 0 clk a1 a1 a1 a1 a1 a0 low low low col0 low low low
+ low low low low low pd itest q rdy bg bgb readpath
Vpd pd 0 0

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

.control
save v(clk) v(q) v(vdd) v(vddc) i(vdd) i(vddc) v(x1.sae) v(x1.bl0) v(x1.blb0) v(x1.xcore.dl) v(x1.xcore.dlb) v(x1.wl63) v(x1.wln63) v(x1.xa7_0) v(x1.xrt.rbl) v(x1.vddp) v(x1.stop_b) v(x1.xrt.rwlf) v(x1.rstart) v(x1.xcore.xsa.sn) v(x1.xcore.xsa.snb)
tran 0.02n 37n
meas tran supply find v(vdd) at=1n
meas tran q62 find v(q) at=27.8n
meas tran q63 find v(q) at=35.8n
meas tran tclk when v(clk)='supply/2' rise=2
meas tran tq when v(q)='supply/2' fall=1 from=28n
meas tran tsae when v(x1.sae)='supply/2' rise=1 from=28n
let access_ns = (tq - tclk) * 1e9
let sae_ns = (tsae - tclk) * 1e9
meas tran dl find v(x1.xcore.dl) at=tsae
meas tran dlb find v(x1.xcore.dlb) at=tsae
let split_mv = (dlb - dl) * 1000
meas tran evdd integ i(vdd) from=28n to=36n
meas tran evddc integ i(vddc) from=28n to=36n
let energy_vdd_pj = -evdd * supply * 1e12
meas tran vc find v(vddc) at=1n
let energy_vddc_pj = -evddc * vc * 1e12
let energy_pj = energy_vdd_pj + energy_vddc_pj
let read_ok = (q62 gt supply / 2) * (q63 lt supply / 2)
echo "access_ns = $&access_ns"
echo "sae_ns = $&sae_ns"
echo "split_mv = $&split_mv"
echo "energy_pj = $&energy_pj"
echo "energy_vdd_pj = $&energy_vdd_pj"
echo "energy_vddc_pj = $&energy_vddc_pj"
echo "read_ok = $&read_ok"
.endc
.end
