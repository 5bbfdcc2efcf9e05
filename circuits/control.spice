* Read-path control from sky130_fd_sc_hd cells on VDDP
.subckt control CLK A5 A4 A3 A2 A1 A0 COL3 COL2 COL1 COL0 WE D TM SAE
+ XA7 XA6 XA5 XA4 XA3 XA2 XA1 XA0 XB7 XB6 PRE_B RPRE_B RSTART
+ SEL_B3 SEL_B2 SEL_B1 SEL_B0 WRITE DW INJ_EN VDDP VSS

* input latches
* Transparent while CLK is low and closed from the rising edge, so address,
* column, WE and D may change once the hold time after the edge has passed.
XLA5 A5 CLK VSS VSS VDDP VDDP a5_held sky130_fd_sc_hd__dlxtn_1
XLA4 A4 CLK VSS VSS VDDP VDDP a4_held sky130_fd_sc_hd__dlxtn_1
XLA3 A3 CLK VSS VSS VDDP VDDP a3_held sky130_fd_sc_hd__dlxtn_1
XLA2 A2 CLK VSS VSS VDDP VDDP a2_held a2n sky130_fd_sc_hd__dlxbn_1
XLA1 A1 CLK VSS VSS VDDP VDDP a1_held a1n sky130_fd_sc_hd__dlxbn_1
XLA0 A0 CLK VSS VSS VDDP VDDP a0_held a0n sky130_fd_sc_hd__dlxbn_1
XLC3 COL3 CLK VSS VSS VDDP VDDP col3_held SEL_B3 sky130_fd_sc_hd__dlxbn_1
XLC2 COL2 CLK VSS VSS VDDP VDDP col2_held SEL_B2 sky130_fd_sc_hd__dlxbn_1
XLC1 COL1 CLK VSS VSS VDDP VDDP col1_held SEL_B1 sky130_fd_sc_hd__dlxbn_1
XLC0 COL0 CLK VSS VSS VDDP VDDP col0_held col0n sky130_fd_sc_hd__dlxbn_1
XLWE WE CLK VSS VSS VDDP VDDP we_held wen sky130_fd_sc_hd__dlxbn_1
XLD D CLK VSS VSS VDDP VDDP DW sky130_fd_sc_hd__dlxtn_1

* wordline enable
* A read ends the wordline at SAE, a write holds it for the whole high phase.
* SAE reaches the wordline through one gate less than CLK does, because every
* 100 ps of wordline after SAE adds about 180 mV of swing on four bitlines.
XG1 TM CLK VSS VSS VDDP VDDP clkb sky130_fd_sc_hd__or2b_1
XG2 SAE wen clkb VSS VSS VDDP VDDP wlen sky130_fd_sc_hd__a21oi_2

* row decode, settled during the low phase
XD0 a2n a1n a0n VSS VSS VDDP VDDP dec0 sky130_fd_sc_hd__and3_1
XD1 a2n a1n a0_held VSS VSS VDDP VDDP dec1 sky130_fd_sc_hd__and3_1
XD2 a2n a1_held a0n VSS VSS VDDP VDDP dec2 sky130_fd_sc_hd__and3_1
XD3 a2n a1_held a0_held VSS VSS VDDP VDDP dec3 sky130_fd_sc_hd__and3_1
XD4 a2_held a1n a0n VSS VSS VDDP VDDP dec4 sky130_fd_sc_hd__and3_1
XD5 a2_held a1n a0_held VSS VSS VDDP VDDP dec5 sky130_fd_sc_hd__and3_1
XD6 a2_held a1_held a0n VSS VSS VDDP VDDP dec6 sky130_fd_sc_hd__and3_1
XD7 a2_held a1_held a0_held VSS VSS VDDP VDDP dec7 sky130_fd_sc_hd__and3_1

* timed predecode
XX0 wlen dec0 VSS VSS VDDP VDDP XA0 sky130_fd_sc_hd__and2_2
XX1 wlen dec1 VSS VSS VDDP VDDP XA1 sky130_fd_sc_hd__and2_2
XX2 wlen dec2 VSS VSS VDDP VDDP XA2 sky130_fd_sc_hd__and2_2
XX3 wlen dec3 VSS VSS VDDP VDDP XA3 sky130_fd_sc_hd__and2_2
XX4 wlen dec4 VSS VSS VDDP VDDP XA4 sky130_fd_sc_hd__and2_2
XX5 wlen dec5 VSS VSS VDDP VDDP XA5 sky130_fd_sc_hd__and2_2
XX6 wlen dec6 VSS VSS VDDP VDDP XA6 sky130_fd_sc_hd__and2_2
XX7 wlen dec7 VSS VSS VDDP VDDP XA7 sky130_fd_sc_hd__and2_2

* replica start
* The same gate types as the timed predecode path, so the replica
* wordline rises with the selected wordline at every corner. It runs in
* test mode too, so SAE fires on every strobe.
XR1 VSS CLK VSS VSS VDDP VDDP rclkb sky130_fd_sc_hd__or2b_1
XR2 VSS VSS rclkb VSS VSS VDDP VDDP rclk sky130_fd_sc_hd__a21oi_2
XR3 rclk VDDP VSS VSS VDDP VDDP RSTART sky130_fd_sc_hd__and2_2
* the load of a timed line, seven NAND inputs beside the replica's own
XRLP VDDP RSTART VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 ad=1.59 as=1.59 pd=12.3 ps=12.3
XRLN VSS RSTART VSS VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.15 ad=1.89 as=1.89 pd=14.6 ps=14.6
CwRST RSTART VSS 6f

* static predecode, drawn groups only
XY6 a3_held a5_held a4_held VSS VSS VDDP VDDP XB6 sky130_fd_sc_hd__and3b_1
XY7 a5_held a4_held a3_held VSS VSS VDDP VDDP XB7 sky130_fd_sc_hd__and3_1

* precharge, replica start, column select, write, injector
XPRE CLK TM VSS VSS VDDP VDDP PRE_B sky130_fd_sc_hd__or2_2
XRPR CLK VSS VSS VDDP VDDP RPRE_B sky130_fd_sc_hd__buf_1
XSEL0 col0_held TM VSS VSS VDDP VDDP SEL_B0 sky130_fd_sc_hd__nor2_1
XWR TM CLK we_held VSS VSS VDDP VDDP WRITE sky130_fd_sc_hd__and3b_1
XINJ TM VSS VSS VDDP VDDP INJ_EN sky130_fd_sc_hd__buf_1

* row drivers of the six undrawn groups on each timed line
* 6 NAND inputs: 5.04 um of PMOS and 6 um of NMOS gate
XLP0 VDDP XA0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.36 as=1.36 pd=10.6 ps=10.6
XLN0 VSS XA0 VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.5 ps=12.5
XLP1 VDDP XA1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.36 as=1.36 pd=10.6 ps=10.6
XLN1 VSS XA1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.5 ps=12.5
XLP2 VDDP XA2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.36 as=1.36 pd=10.6 ps=10.6
XLN2 VSS XA2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.5 ps=12.5
XLP3 VDDP XA3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.36 as=1.36 pd=10.6 ps=10.6
XLN3 VSS XA3 VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.5 ps=12.5
XLP4 VDDP XA4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.36 as=1.36 pd=10.6 ps=10.6
XLN4 VSS XA4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.5 ps=12.5
XLP5 VDDP XA5 VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.36 as=1.36 pd=10.6 ps=10.6
XLN5 VSS XA5 VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.5 ps=12.5
XLP6 VDDP XA6 VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.36 as=1.36 pd=10.6 ps=10.6
XLN6 VSS XA6 VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.5 ps=12.5
XLP7 VDDP XA7 VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.36 as=1.36 pd=10.6 ps=10.6
XLN7 VSS XA7 VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.5 ps=12.5

* predecode and control wiring, 40 um of metal a line
CwXA0 XA0 VSS 6f
CwXA1 XA1 VSS 6f
CwXA2 XA2 VSS 6f
CwXA3 XA3 VSS 6f
CwXA4 XA4 VSS 6f
CwXA5 XA5 VSS 6f
CwXA6 XA6 VSS 6f
CwXA7 XA7 VSS 6f
CwXB6 XB6 VSS 6f
CwXB7 XB7 VSS 6f
CwPRE PRE_B VSS 5f
CwWLEN wlen VSS 3f
CwSEL0 SEL_B0 VSS 3f
CwWR WRITE VSS 2f
.ends
