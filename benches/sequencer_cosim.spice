* Offset sequencer in Icarus through d_cosim, with bridges and hd buffers

* Input vector: TCK RST_N Q. Output vector: CLK TM CODE4..CODE0 DONE RANGE
* OFF6..OFF0, which is the port order of offset_sequencer with every bus
* highest bit first.
.subckt sequencer_cosim TCK RST_N Q CLK TM CODE4 CODE3 CODE2 CODE1 CODE0
+ DONE RANGE OFF6 OFF5 OFF4 OFF3 OFF2 OFF1 OFF0 VDD VSS

* Inputs
* One threshold and no unknown band, because an X between 0 and 1 on tck
* reaches Icarus as a second rising edge. 0.9 V sits inside the logic
* swing from 1.62 V to 1.98 V.
Ainputs [%v(TCK) %v(RST_N) %v(Q)] [tck_d rst_d q_d] sequencer_in
.model sequencer_in adc_bridge in_low=0.9 in_high=0.9
+ rise_delay=10p fall_delay=10p

* Logic
* The vvp file comes from make (mk/rtl.mk) and is not kept in git, so
* build it before any run. signoff replaces $ROOT with the project root and
* links the file into the run folder as ./cosimN, because ngspice lowers
* the case of a sim_args path. It does so only for a path that starts with
* $ROOT on the .model line. A plain ngspice run needs the absolute path
* (/work/main/build/rtl/offset_sequencer.vvp) in place of $ROOT.
Asequencer [tck_d rst_d q_d]
+ [clk_d tm_d code4_d code3_d code2_d code1_d code0_d done_d range_d
+  off6_d off5_d off4_d off3_d off2_d off1_d off0_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/offset_sequencer.vvp"] delay=10p

* Outputs
* The bridges follow the corner's vdd parameter, and the buffers restore
* levels on the VDD rail of the read path.
Aoutputs [clk_d tm_d code4_d code3_d code2_d code1_d code0_d]
+ [clk_a tm_a code4_a code3_a code2_a code1_a code0_a] sequencer_out
Aresults [done_d range_d off6_d off5_d off4_d off3_d off2_d off1_d off0_d]
+ [DONE RANGE OFF6 OFF5 OFF4 OFF3 OFF2 OFF1 OFF0] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

Xclk clk_a VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
Xtm tm_a VSS VSS VDD VDD TM sky130_fd_sc_hd__buf_2
Xcode4 code4_a VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
Xcode3 code3_a VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
Xcode2 code2_a VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
Xcode1 code1_a VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
Xcode0 code0_a VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2

.ends sequencer_cosim
