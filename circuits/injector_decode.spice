* Offset test injector, code decode onto the tap and crossbar switches
.subckt injector_decode CODE4 CODE3 CODE2 CODE1 CODE0 INJ_EN
+ SELECT0_B SELECT1_B SELECT2_B SELECT3_B SELECT4_B SELECT5_B SELECT6_B SELECT7_B
+ SELECT8_B SELECT9_B SELECT10_B SELECT11_B SELECT12_B SELECT13_B SELECT14_B SELECT15_B
+ PULL_BL_B PULL_BLB_B VDDP VSS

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

* Wire loads
* each select line runs about 15 um into the drawn core
Cw_select0 SELECT0_B VSS 2f
Cw_select1 SELECT1_B VSS 2f
Cw_select2 SELECT2_B VSS 2f
Cw_select3 SELECT3_B VSS 2f
Cw_select4 SELECT4_B VSS 2f
Cw_select5 SELECT5_B VSS 2f
Cw_select6 SELECT6_B VSS 2f
Cw_select7 SELECT7_B VSS 2f
Cw_select8 SELECT8_B VSS 2f
Cw_select9 SELECT9_B VSS 2f
Cw_select10 SELECT10_B VSS 2f
Cw_select11 SELECT11_B VSS 2f
Cw_select12 SELECT12_B VSS 2f
Cw_select13 SELECT13_B VSS 2f
Cw_select14 SELECT14_B VSS 2f
Cw_select15 SELECT15_B VSS 2f
Cw_pull_bl PULL_BL_B VSS 2f
Cw_pull_blb PULL_BLB_B VSS 2f
.ends
