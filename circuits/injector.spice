* Offset test injector, tap select and sign crossbar
.subckt injector TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ RTAP0 RTAP1 RTAP2 RTAP3 RTAP4 RTAP5 RTAP6 RTAP7 RTAP8 RTAP9 RTAP10 RTAP11 RTAP12 RTAP13 RTAP14 RTAP15 BL BLB CODE4 CODE3 CODE2 CODE1 CODE0 INJ_EN VDDP VSS

* Code inverters
Xinv_code0 CODE0 VSS VSS VDDP VDDP CODE0_B sky130_fd_sc_hd__inv_1
Xinv_code1 CODE1 VSS VSS VDDP VDDP CODE1_B sky130_fd_sc_hd__inv_1
Xinv_code2 CODE2 VSS VSS VDDP VDDP CODE2_B sky130_fd_sc_hd__inv_1
Xinv_code3 CODE3 VSS VSS VDDP VDDP CODE3_B sky130_fd_sc_hd__inv_1
Xinv_code4 CODE4 VSS VSS VDDP VDDP CODE4_B sky130_fd_sc_hd__inv_1

* Low predecode, gated by INJ_EN
Xlow0 INJ_EN CODE1_B CODE0_B VSS VSS VDDP VDDP LOW0 sky130_fd_sc_hd__and3_1
Xlow1 INJ_EN CODE1_B CODE0 VSS VSS VDDP VDDP LOW1 sky130_fd_sc_hd__and3_1
Xlow2 INJ_EN CODE1 CODE0_B VSS VSS VDDP VDDP LOW2 sky130_fd_sc_hd__and3_1
Xlow3 INJ_EN CODE1 CODE0 VSS VSS VDDP VDDP LOW3 sky130_fd_sc_hd__and3_1

* High predecode
Xhigh0 CODE3_B CODE2_B VSS VSS VDDP VDDP HIGH0 sky130_fd_sc_hd__and2_1
Xhigh1 CODE3_B CODE2 VSS VSS VDDP VDDP HIGH1 sky130_fd_sc_hd__and2_1
Xhigh2 CODE3 CODE2_B VSS VSS VDDP VDDP HIGH2 sky130_fd_sc_hd__and2_1
Xhigh3 CODE3 CODE2 VSS VSS VDDP VDDP HIGH3 sky130_fd_sc_hd__and2_1

* Tap select gates, low to turn a switch on
Xselect0 LOW0 HIGH0 VSS VSS VDDP VDDP SELECT0_B sky130_fd_sc_hd__nand2_1
Xselect1 LOW1 HIGH0 VSS VSS VDDP VDDP SELECT1_B sky130_fd_sc_hd__nand2_1
Xselect2 LOW2 HIGH0 VSS VSS VDDP VDDP SELECT2_B sky130_fd_sc_hd__nand2_1
Xselect3 LOW3 HIGH0 VSS VSS VDDP VDDP SELECT3_B sky130_fd_sc_hd__nand2_1
Xselect4 LOW0 HIGH1 VSS VSS VDDP VDDP SELECT4_B sky130_fd_sc_hd__nand2_1
Xselect5 LOW1 HIGH1 VSS VSS VDDP VDDP SELECT5_B sky130_fd_sc_hd__nand2_1
Xselect6 LOW2 HIGH1 VSS VSS VDDP VDDP SELECT6_B sky130_fd_sc_hd__nand2_1
Xselect7 LOW3 HIGH1 VSS VSS VDDP VDDP SELECT7_B sky130_fd_sc_hd__nand2_1
Xselect8 LOW0 HIGH2 VSS VSS VDDP VDDP SELECT8_B sky130_fd_sc_hd__nand2_1
Xselect9 LOW1 HIGH2 VSS VSS VDDP VDDP SELECT9_B sky130_fd_sc_hd__nand2_1
Xselect10 LOW2 HIGH2 VSS VSS VDDP VDDP SELECT10_B sky130_fd_sc_hd__nand2_1
Xselect11 LOW3 HIGH2 VSS VSS VDDP VDDP SELECT11_B sky130_fd_sc_hd__nand2_1
Xselect12 LOW0 HIGH3 VSS VSS VDDP VDDP SELECT12_B sky130_fd_sc_hd__nand2_1
Xselect13 LOW1 HIGH3 VSS VSS VDDP VDDP SELECT13_B sky130_fd_sc_hd__nand2_1
Xselect14 LOW2 HIGH3 VSS VSS VDDP VDDP SELECT14_B sky130_fd_sc_hd__nand2_1
Xselect15 LOW3 HIGH3 VSS VSS VDDP VDDP SELECT15_B sky130_fd_sc_hd__nand2_1

* Crossbar gates
Xcross_blb INJ_EN CODE4 VSS VSS VDDP VDDP PULL_BLB_B sky130_fd_sc_hd__nand2_1
Xcross_bl INJ_EN CODE4_B VSS VSS VDDP VDDP PULL_BL_B sky130_fd_sc_hd__nand2_1

* Tap switches onto PULL
* Every switch in either path is the same 4/0.15 device, so both bitlines see one tap
* switch and one crossbar switch. The pair adds about 1.9 kohm, so tap 15 stays under
* 10 kohm from VDDP and a 0.5 V kick on 110 fF settles well inside 40 ns.
Xtap0 PULL SELECT0_B TAP0 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
Xreference0 REF SELECT0_B RTAP0 VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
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

* Wire loads
Cw_pull PULL VSS 3f
Cw_reference REF VSS 3f
Cw_bl BL VSS 1f
Cw_blb BLB VSS 1f
.ends
