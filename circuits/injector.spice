* Offset test injector, tap switches and sign crossbar
.subckt injector TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ RTAP1 RTAP2 RTAP3 RTAP4 RTAP5 RTAP6 RTAP7 RTAP8 RTAP9 RTAP10 RTAP11 RTAP12 RTAP13 RTAP14 RTAP15 BL BLB
+ SELECT0_B SELECT1_B SELECT2_B SELECT3_B SELECT4_B SELECT5_B SELECT6_B SELECT7_B
+ SELECT8_B SELECT9_B SELECT10_B SELECT11_B SELECT12_B SELECT13_B SELECT14_B SELECT15_B
+ PULL_BL_B PULL_BLB_B VDDP

* Tap switches onto PULL
* Every switch in either path is the same 4/0.15 device, so both bitlines see one tap
* switch and one crossbar switch. The pair adds about 1.9 kohm, so tap 15 stays under
* 10 kohm from VDDP and a 0.5 V kick on 110 fF settles well inside 40 ns.
Xtap0 PULL SELECT0_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap1 PULL SELECT1_B TAP1 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap2 PULL SELECT2_B TAP2 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap3 PULL SELECT3_B TAP3 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap4 PULL SELECT4_B TAP4 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap5 PULL SELECT5_B TAP5 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap6 PULL SELECT6_B TAP6 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap7 PULL SELECT7_B TAP7 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap8 PULL SELECT8_B TAP8 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap9 PULL SELECT9_B TAP9 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap10 PULL SELECT10_B TAP10 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap11 PULL SELECT11_B TAP11 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap12 PULL SELECT12_B TAP12 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap13 PULL SELECT13_B TAP13 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap14 PULL SELECT14_B TAP14 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtap15 PULL SELECT15_B TAP15 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reference switches onto REF
* REF takes the same tap of the reference string, which carries no current, so
* both bitlines sit behind the same resistance and the same 16 switch junctions.
* A VDDP or SAE disturbance then reaches them alike and leaves the step intact.
Xreference0 REF SELECT0_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference1 REF SELECT1_B RTAP1 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference2 REF SELECT2_B RTAP2 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference3 REF SELECT3_B RTAP3 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference4 REF SELECT4_B RTAP4 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference5 REF SELECT5_B RTAP5 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference6 REF SELECT6_B RTAP6 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference7 REF SELECT7_B RTAP7 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference8 REF SELECT8_B RTAP8 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference9 REF SELECT9_B RTAP9 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference10 REF SELECT10_B RTAP10 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference11 REF SELECT11_B RTAP11 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference12 REF SELECT12_B RTAP12 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference13 REF SELECT13_B RTAP13 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference14 REF SELECT14_B RTAP14 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference15 REF SELECT15_B RTAP15 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sign crossbar
Xpull_blb BLB PULL_BLB_B PULL VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference_bl BL PULL_BLB_B REF VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpull_bl BL PULL_BL_B PULL VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreference_blb BLB PULL_BL_B REF VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
