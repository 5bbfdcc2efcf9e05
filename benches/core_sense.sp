Vilsa column core: sense delay from SAE with a bitline split
* Column 0 is selected and precharged, then its bitlines are released and the
* bench pulls one of them 70 mV down through 1 kohm, the split that the replica
* timer aims for at SAE. SAE then fires through a kit inverter, as in the read
* path, and the latch's outputs drive kit NAND inputs, like the SR latch.

.param split=70m sign=1

* supplies
Vvddp vddp 0 {vdd}
Vvss vss 0 0

* control edges through kit inverters
* PRE_B and SAE rise at 1 ns and 2 ns, and SEL_B0 stays low.
Vpre pre_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vsae sae_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Xpre pre_in vss vss vddp vddp pre_b0 sky130_fd_sc_hd__inv_2
Xsae sae_in vss vss vddp vddp sae sky130_fd_sc_hd__inv_4
Xsel0 vddp vss vss vddp vddp sel_b0 sky130_fd_sc_hd__inv_2
Xsel1 vss vss vss vddp vddp sel_b1 sky130_fd_sc_hd__inv_2
Xsel2 vss vss vss vddp vddp sel_b2 sky130_fd_sc_hd__inv_2
Xsel3 vss vss vss vddp vddp sel_b3 sky130_fd_sc_hd__inv_2
Xpre1 vss vss vss vddp vddp pre_b1 sky130_fd_sc_hd__inv_2
Xpre2 vss vss vss vddp vddp pre_b2 sky130_fd_sc_hd__inv_2
Xpre3 vss vss vss vddp vddp pre_b3 sky130_fd_sc_hd__inv_2
Xoff vss vss vss vddp vddp off_b sky130_fd_sc_hd__inv_2

* bitlines, 110 fF each, held through 1 kohm and pulled from 1.2 ns
Cbl0 bl0 vss 110f
Cblb0 blb0 vss 110f
Cbl1 bl1 vss 110f
Cblb1 blb1 vss 110f
Cbl2 bl2 vss 110f
Cblb2 blb2 vss 110f
Cbl3 bl3 vss 110f
Cblb3 blb3 vss 110f
Bpull_bl pull_bl 0 v = {vdd} - {split}*(1 - {sign})/2*min(max((time - 1.2n)/0.3n, 0), 1)
Bpull_blb pull_blb 0 v = {vdd} - {split}*(1 + {sign})/2*min(max((time - 1.2n)/0.3n, 0), 1)
Rpull_bl pull_bl bl0 1k
Rpull_blb pull_blb blb0 1k

* device under test, injector off
Xcore bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_b3 pre_b2 pre_b1 pre_b0 sel_b3 sel_b2 sel_b1 sel_b0
+ sae out outb off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b
+ off_b off_b itest vddp vss vss vss vss column_core
Itest itest vss 0

* SR latch inputs as load
Xload_out out outb_load vss vss vddp vddp out_load sky130_fd_sc_hd__nand2_1
Xload_outb outb out_load vss vss vddp vddp outb_load sky130_fd_sc_hd__nand2_1

.control
save v(vddp) v(sae) v(out) v(outb)
let worst = 0
let right = 0
foreach sign 1 -1
  alterparam sign = $sign
  reset
  tran 5p 4n
  let half = mean(v(vddp))/2
  meas tran t_sae when v(sae)=half rise=1
  * sign 1 pulls BLB down, so DL stays high and OUT rises
  if $sign gt 0
    meas tran t_out when v(out)=half rise=1
    meas tran final find v(out) at=3.9n
  else
    meas tran t_out when v(outb)=half rise=1
    meas tran final find v(outb) at=3.9n
  end
  let delay = t_out - t_sae
  let worst = max(worst, delay)
  let right = right + (final gt half)
  destroy all
end
let sense_delay_ns = 1e9*worst
echo "sense_delay_ns = $&sense_delay_ns"
echo "reads_right = $&right"
.endc
.end
