Vilsa sleep bench: periphery current in power-down with VDDP parked
.include circuits/column.spice
.include circuits/readpath.spice

* VDDP start, set to the operating point before the transient
.param vstart=0

* supplies
Vdd vdd 0 {vdd}
Vddc vddc 0 {vddc}

* power-down held, every other input low
Vpd pds 0 {vdd}
Rpd pds pd 200
Vlow low 0 0

* undrawn rows store the value of the drawn ones
Vbg bg 0 {vddc}
Vbgb bgb 0 0

X1 vdd vddc 0 0 0 0 low low low low low low low low low low low low low low
+ low low low low low pd itest q rdy bg bgb readpath

* Q load, 20 um of wire and a flip-flop input
* The flip-flop has its own source at the VDD level, so its internal current
* stays out of the read path's figures.
CwQ q 0 3f
Xflop low q 0 0 vflop vflop q_flop sky130_fd_sc_hd__dfxtp_1
Vflop vflop 0 {vdd}

* stored data, all rows 1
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
.ic v(x1.xcol.xc63.q)={vddc} v(x1.xcol.xc63.qb)=0
.ic v(x1.xlc1.q)={vddc} v(x1.xlc1.qb)=0
.ic v(x1.xlc2.q)={vddc} v(x1.xlc2.qb)=0
.ic v(x1.xlc3.q)={vddc} v(x1.xlc3.qb)=0
.ic v(x1.vddp)={vstart}

.control
* parked VDDP from the operating point
* The operating point ignores .ic, so its cells and latches may sit anywhere. Only
* its VDDP is kept, as the start of a transient that holds the cells by .ic.
op
let vop = v(x1.vddp)
set vddp_op = "$&vop"
alterparam vstart = $vddp_op
reset

save v(x1.vddp) i(vdd) i(vddc)
tran 10n 2.02u

* averages over the last microsecond, and the drift of VDDP across it
meas tran ivdd avg i(vdd) from=1u to=2u
meas tran ivddc avg i(vddc) from=1u to=2u
meas tran vmid find v(x1.vddp) at=1u
meas tran vend find v(x1.vddp) at=2u
let ipd_ua = -1e6*ivdd
let ivddc_ua = -1e6*ivddc
let vddp_slope_v_per_us = vend - vmid
echo "vddp_op_v = $vddp_op"
echo "ipd_ua = $&ipd_ua"
echo "vddp_slope_v_per_us = $&vddp_slope_v_per_us"
echo "vddp_parked_v = $&vend"
echo "ivddc_ua = $&ivddc_ua"
.endc
.end
