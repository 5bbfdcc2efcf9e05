* Read-path control on VDDP: input latches, predecode, column-timed wordline enable, replica start
.subckt control CLK A5 A4 A3 A2 A1 A0 COL3 COL2 COL1 COL0 WE D TM STOP_B
+ XA7_0 XA6_0 XA5_0 XA4_0 XA3_0 XA2_0 XA1_0 XA0_0 XA7_1 XA7_2 XA7_3 XB7 XB6
+ PRE_B3 PRE_B2 PRE_B1 PRE_B0 RPRE_B RSTART SEL_B3 SEL_B2 SEL_B1 SEL_B0
+ WRITE3 WRITE2 WRITE1 WRITE0 DW INJ_EN VDDP VSS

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

* row decode, active low, settled during the low phase
XD0 a2n a1n a0n VSS VSS VDDP VDDP decb0 sky130_fd_sc_hd__nand3_1
XD1 a2n a1n a0_held VSS VSS VDDP VDDP decb1 sky130_fd_sc_hd__nand3_1
XD2 a2n a1_held a0n VSS VSS VDDP VDDP decb2 sky130_fd_sc_hd__nand3_1
XD3 a2n a1_held a0_held VSS VSS VDDP VDDP decb3 sky130_fd_sc_hd__nand3_1
XD4 a2_held a1n a0n VSS VSS VDDP VDDP decb4 sky130_fd_sc_hd__nand3_1
XD5 a2_held a1n a0_held VSS VSS VDDP VDDP decb5 sky130_fd_sc_hd__nand3_1
XD6 a2_held a1_held a0n VSS VSS VDDP VDDP decb6 sky130_fd_sc_hd__nand3_1
XD7 a2_held a1_held a0_held VSS VSS VDDP VDDP decb7 sky130_fd_sc_hd__nand3_1

* column enable, active high, settled during the low phase
XG0 col0n TM VSS VSS VDDP VDDP colen0 sky130_fd_sc_hd__nor2_1
XG1 SEL_B1 TM VSS VSS VDDP VDDP colen1 sky130_fd_sc_hd__nor2_1
XG2 SEL_B2 TM VSS VSS VDDP VDDP colen2 sky130_fd_sc_hd__nor2_1
XG3 SEL_B3 TM VSS VSS VDDP VDDP colen3 sky130_fd_sc_hd__nor2_1

* column-timed wordline enable, wlenb = not ((STOP_B or WE) and CLK and colen)
* One copy a column. CLK opens it, STOP_B from the replica's trip closes it in
* a read, and a write holds it open for the whole high phase. The STOP_B pair
* is the stop path's slow stack, so it gets the width (it charges 26 fF).
XW0P1 wp0 we_held VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XW0P2 wlenb0 STOP_B wp0 VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.27 pd=4.54 ps=2.27
XW0P3 wlenb0 CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XW0P4 wlenb0 colen0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XW0N1 wlenb0 CLK wn0a VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.2 pd=3.54 ps=1.77
XW0N2 wn0a colen0 wn0b VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2 as=0.2 pd=1.77 ps=1.77
XW0N3 wn0b STOP_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.2 as=0.27 pd=1.77 ps=2.54
XW0N4 wn0b we_held VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.2 as=0.27 pd=1.77 ps=2.54
CwWLEN0 wlenb0 VSS 4f
XW1P1 wp1 we_held VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XW1P2 wlenb1 STOP_B wp1 VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.27 pd=4.54 ps=2.27
XW1P3 wlenb1 CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XW1P4 wlenb1 colen1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XW1N1 wlenb1 CLK wn1a VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.2 pd=3.54 ps=1.77
XW1N2 wn1a colen1 wn1b VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2 as=0.2 pd=1.77 ps=1.77
XW1N3 wn1b STOP_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.2 as=0.27 pd=1.77 ps=2.54
XW1N4 wn1b we_held VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.2 as=0.27 pd=1.77 ps=2.54
CwWLEN1 wlenb1 VSS 4f
XW2P1 wp2 we_held VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XW2P2 wlenb2 STOP_B wp2 VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.27 pd=4.54 ps=2.27
XW2P3 wlenb2 CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XW2P4 wlenb2 colen2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XW2N1 wlenb2 CLK wn2a VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.2 pd=3.54 ps=1.77
XW2N2 wn2a colen2 wn2b VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2 as=0.2 pd=1.77 ps=1.77
XW2N3 wn2b STOP_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.2 as=0.27 pd=1.77 ps=2.54
XW2N4 wn2b we_held VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.2 as=0.27 pd=1.77 ps=2.54
CwWLEN2 wlenb2 VSS 4f
XW3P1 wp3 we_held VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XW3P2 wlenb3 STOP_B wp3 VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.27 pd=4.54 ps=2.27
XW3P3 wlenb3 CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XW3P4 wlenb3 colen3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XW3N1 wlenb3 CLK wn3a VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.2 pd=3.54 ps=1.77
XW3N2 wn3a colen3 wn3b VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2 as=0.2 pd=1.77 ps=1.77
XW3N3 wn3b STOP_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.2 as=0.27 pd=1.77 ps=2.54
XW3N4 wn3b we_held VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.2 as=0.27 pd=1.77 ps=2.54
CwWLEN3 wlenb3 VSS 4f

* timed lines, XA[k,c] = not (wlenb[c] or decb[k])
* Each carries eight NAND inputs (about 14 fF) and 40 um of wire (6 fF). The
* wlenb input is kept small because eight of them hang on each wlenb line.
XXA0_0P1 XA0_0m decb0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
XXA0_0P2 XA0_0 wlenb0 XA0_0m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
XXA0_0N1 XA0_0 wlenb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XXA0_0N2 XA0_0 decb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XXA1_0P1 XA1_0m decb1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
XXA1_0P2 XA1_0 wlenb0 XA1_0m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
XXA1_0N1 XA1_0 wlenb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XXA1_0N2 XA1_0 decb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XXA2_0P1 XA2_0m decb2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
XXA2_0P2 XA2_0 wlenb0 XA2_0m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
XXA2_0N1 XA2_0 wlenb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XXA2_0N2 XA2_0 decb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XXA3_0P1 XA3_0m decb3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
XXA3_0P2 XA3_0 wlenb0 XA3_0m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
XXA3_0N1 XA3_0 wlenb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XXA3_0N2 XA3_0 decb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XXA4_0P1 XA4_0m decb4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
XXA4_0P2 XA4_0 wlenb0 XA4_0m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
XXA4_0N1 XA4_0 wlenb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XXA4_0N2 XA4_0 decb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XXA5_0P1 XA5_0m decb5 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
XXA5_0P2 XA5_0 wlenb0 XA5_0m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
XXA5_0N1 XA5_0 wlenb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XXA5_0N2 XA5_0 decb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XXA6_0P1 XA6_0m decb6 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
XXA6_0P2 XA6_0 wlenb0 XA6_0m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
XXA6_0N1 XA6_0 wlenb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XXA6_0N2 XA6_0 decb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XXA7_0P1 XA7_0m decb7 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
XXA7_0P2 XA7_0 wlenb0 XA7_0m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
XXA7_0N1 XA7_0 wlenb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XXA7_0N2 XA7_0 decb7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa0_1P1 xa0_1m decb0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa0_1P2 xa0_1 wlenb1 xa0_1m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa0_1N1 xa0_1 wlenb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa0_1N2 xa0_1 decb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa1_1P1 xa1_1m decb1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa1_1P2 xa1_1 wlenb1 xa1_1m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa1_1N1 xa1_1 wlenb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa1_1N2 xa1_1 decb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa2_1P1 xa2_1m decb2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa2_1P2 xa2_1 wlenb1 xa2_1m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa2_1N1 xa2_1 wlenb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa2_1N2 xa2_1 decb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa3_1P1 xa3_1m decb3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa3_1P2 xa3_1 wlenb1 xa3_1m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa3_1N1 xa3_1 wlenb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa3_1N2 xa3_1 decb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa4_1P1 xa4_1m decb4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa4_1P2 xa4_1 wlenb1 xa4_1m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa4_1N1 xa4_1 wlenb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa4_1N2 xa4_1 decb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa5_1P1 xa5_1m decb5 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa5_1P2 xa5_1 wlenb1 xa5_1m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa5_1N1 xa5_1 wlenb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa5_1N2 xa5_1 decb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa6_1P1 xa6_1m decb6 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa6_1P2 xa6_1 wlenb1 xa6_1m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa6_1N1 xa6_1 wlenb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa6_1N2 xa6_1 decb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XXA7_1P1 XA7_1m decb7 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
XXA7_1P2 XA7_1 wlenb1 XA7_1m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
XXA7_1N1 XA7_1 wlenb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XXA7_1N2 XA7_1 decb7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa0_2P1 xa0_2m decb0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa0_2P2 xa0_2 wlenb2 xa0_2m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa0_2N1 xa0_2 wlenb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa0_2N2 xa0_2 decb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa1_2P1 xa1_2m decb1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa1_2P2 xa1_2 wlenb2 xa1_2m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa1_2N1 xa1_2 wlenb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa1_2N2 xa1_2 decb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa2_2P1 xa2_2m decb2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa2_2P2 xa2_2 wlenb2 xa2_2m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa2_2N1 xa2_2 wlenb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa2_2N2 xa2_2 decb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa3_2P1 xa3_2m decb3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa3_2P2 xa3_2 wlenb2 xa3_2m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa3_2N1 xa3_2 wlenb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa3_2N2 xa3_2 decb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa4_2P1 xa4_2m decb4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa4_2P2 xa4_2 wlenb2 xa4_2m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa4_2N1 xa4_2 wlenb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa4_2N2 xa4_2 decb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa5_2P1 xa5_2m decb5 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa5_2P2 xa5_2 wlenb2 xa5_2m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa5_2N1 xa5_2 wlenb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa5_2N2 xa5_2 decb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa6_2P1 xa6_2m decb6 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa6_2P2 xa6_2 wlenb2 xa6_2m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa6_2N1 xa6_2 wlenb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa6_2N2 xa6_2 decb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XXA7_2P1 XA7_2m decb7 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
XXA7_2P2 XA7_2 wlenb2 XA7_2m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
XXA7_2N1 XA7_2 wlenb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XXA7_2N2 XA7_2 decb7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa0_3P1 xa0_3m decb0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa0_3P2 xa0_3 wlenb3 xa0_3m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa0_3N1 xa0_3 wlenb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa0_3N2 xa0_3 decb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa1_3P1 xa1_3m decb1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa1_3P2 xa1_3 wlenb3 xa1_3m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa1_3N1 xa1_3 wlenb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa1_3N2 xa1_3 decb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa2_3P1 xa2_3m decb2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa2_3P2 xa2_3 wlenb3 xa2_3m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa2_3N1 xa2_3 wlenb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa2_3N2 xa2_3 decb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa3_3P1 xa3_3m decb3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa3_3P2 xa3_3 wlenb3 xa3_3m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa3_3N1 xa3_3 wlenb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa3_3N2 xa3_3 decb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa4_3P1 xa4_3m decb4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa4_3P2 xa4_3 wlenb3 xa4_3m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa4_3N1 xa4_3 wlenb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa4_3N2 xa4_3 decb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa5_3P1 xa5_3m decb5 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa5_3P2 xa5_3 wlenb3 xa5_3m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa5_3N1 xa5_3 wlenb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa5_3N2 xa5_3 decb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
Xxa6_3P1 xa6_3m decb6 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
Xxa6_3P2 xa6_3 wlenb3 xa6_3m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
Xxa6_3N1 xa6_3 wlenb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Xxa6_3N2 xa6_3 decb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XXA7_3P1 XA7_3m decb7 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
XXA7_3P2 XA7_3 wlenb3 XA7_3m VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
XXA7_3N1 XA7_3 wlenb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XXA7_3N2 XA7_3 decb7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38

* gate loads of the row drivers that are not built (0.42 um PMOS, 0.64 um NMOS each)
XL0_0P VDDP XA0_0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.68 as=0.68 pd=5.58 ps=5.58
XL0_0N VSS XA0_0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.04 as=1.04 pd=8.22 ps=8.22
XL1_0P VDDP XA1_0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.68 as=0.68 pd=5.58 ps=5.58
XL1_0N VSS XA1_0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.04 as=1.04 pd=8.22 ps=8.22
XL2_0P VDDP XA2_0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.68 as=0.68 pd=5.58 ps=5.58
XL2_0N VSS XA2_0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.04 as=1.04 pd=8.22 ps=8.22
XL3_0P VDDP XA3_0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.68 as=0.68 pd=5.58 ps=5.58
XL3_0N VSS XA3_0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.04 as=1.04 pd=8.22 ps=8.22
XL4_0P VDDP XA4_0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.68 as=0.68 pd=5.58 ps=5.58
XL4_0N VSS XA4_0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.04 as=1.04 pd=8.22 ps=8.22
XL5_0P VDDP XA5_0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.68 as=0.68 pd=5.58 ps=5.58
XL5_0N VSS XA5_0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.04 as=1.04 pd=8.22 ps=8.22
XL6_0P VDDP XA6_0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.68 as=0.68 pd=5.58 ps=5.58
XL6_0N VSS XA6_0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.04 as=1.04 pd=8.22 ps=8.22
XL7_0P VDDP XA7_0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.68 as=0.68 pd=5.58 ps=5.58
XL7_0N VSS XA7_0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.04 as=1.04 pd=8.22 ps=8.22
XL0_1P VDDP xa0_1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL0_1N VSS xa0_1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL1_1P VDDP xa1_1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL1_1N VSS xa1_1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL2_1P VDDP xa2_1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL2_1N VSS xa2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL3_1P VDDP xa3_1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL3_1N VSS xa3_1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL4_1P VDDP xa4_1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL4_1N VSS xa4_1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL5_1P VDDP xa5_1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL5_1N VSS xa5_1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL6_1P VDDP xa6_1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL6_1N VSS xa6_1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL7_1P VDDP XA7_1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.79 as=0.79 pd=6.42 ps=6.42
XL7_1N VSS XA7_1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.21 as=1.21 pd=9.5 ps=9.5
XL0_2P VDDP xa0_2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL0_2N VSS xa0_2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL1_2P VDDP xa1_2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL1_2N VSS xa1_2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL2_2P VDDP xa2_2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL2_2N VSS xa2_2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL3_2P VDDP xa3_2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL3_2N VSS xa3_2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL4_2P VDDP xa4_2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL4_2N VSS xa4_2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL5_2P VDDP xa5_2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL5_2N VSS xa5_2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL6_2P VDDP xa6_2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL6_2N VSS xa6_2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL7_2P VDDP XA7_2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.79 as=0.79 pd=6.42 ps=6.42
XL7_2N VSS XA7_2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.21 as=1.21 pd=9.5 ps=9.5
XL0_3P VDDP xa0_3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL0_3N VSS xa0_3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL1_3P VDDP xa1_3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL1_3N VSS xa1_3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL2_3P VDDP xa2_3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL2_3N VSS xa2_3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL3_3P VDDP xa3_3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL3_3N VSS xa3_3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL4_3P VDDP xa4_3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL4_3N VSS xa4_3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL5_3P VDDP xa5_3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL5_3N VSS xa5_3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL6_3P VDDP xa6_3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.91 as=0.91 pd=7.26 ps=7.26
XL6_3N VSS xa6_3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.38 as=1.38 pd=10.78 ps=10.78
XL7_3P VDDP XA7_3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.79 as=0.79 pd=6.42 ps=6.42
XL7_3N VSS XA7_3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.21 as=1.21 pd=9.5 ps=9.5
* group lines: 32 NAND inputs each, of which 8 (XB6) and 11 (XB7) are built
XLB6P VDDP XB6 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.72 as=2.72 pd=20.7 ps=20.7
XLB6N VSS XB6 VSS VSS sky130_fd_pr__nfet_01v8 w=15.36 l=0.15 ad=4.15 as=4.15 pd=31.26 ps=31.26
XLB7P VDDP XB7 VDDP VDDP sky130_fd_pr__pfet_01v8 w=8.82 l=0.15 ad=2.38 as=2.38 pd=18.18 ps=18.18
XLB7N VSS XB7 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.63 as=3.63 pd=27.42 ps=27.42

* static predecode, drawn groups only
* 32 row drivers on each group line (about 55 fF), settled within the setup time
XY6 a3_held a5_held a4_held VSS VSS VDDP VDDP XB6 sky130_fd_sc_hd__and3b_4
XY7 a5_held a4_held a3_held VSS VSS VDDP VDDP XB7 sky130_fd_sc_hd__and3_4

* replica start
* A copy of one column's timed path: the same wordline-enable gate with its
* write input held on, so STOP_B cannot end it, and the same timed-line gate.
* Its enable is always on, so the replica runs in test mode as well and SAE
* fires on every strobe. RSTART carries the load of one timed line.
XWRP1 wpR VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWRP2 rwlenb STOP_B wpR VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.27 pd=4.54 ps=2.27
XWRP3 rwlenb CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XWRP4 rwlenb VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XWRN1 rwlenb CLK wnRa VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.2 pd=3.54 ps=1.77
XWRN2 wnRa VDDP wnRb VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2 as=0.2 pd=1.77 ps=1.77
XWRN3 wnRb STOP_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.2 as=0.27 pd=1.77 ps=2.54
XWRN4 wnRb VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.2 as=0.27 pd=1.77 ps=2.54
CwRWLEN rwlenb VSS 1f
* the seven other wlenb inputs of a column, so the copy keeps the timing of wlenb
XRWP VDDP rwlenb VDDP VDDP sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 ad=1.89 as=1.89 pd=14.5 ps=14.5
XRWN VSS rwlenb VSS VSS sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.21 as=1.21 pd=9.5 ps=9.5
XRSTARTP1 RSTARTm VSS VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
XRSTARTP2 RSTART rwlenb RSTARTm VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
XRSTARTN1 RSTART rwlenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XRSTARTN2 RSTART VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XLRSP VDDP RSTART VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.79 as=0.79 pd=6.42 ps=6.42
XLRSN VSS RSTART VSS VSS sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.21 as=1.21 pd=9.5 ps=9.5
CwRST RSTART VSS 6f

* column precharge, released only in the selected column's high phase
* The other columns stay precharged, so PRE_B toggles one column's gates a read.
XPRE0 CLK colen0 TM VSS VSS VDDP VDDP PRE_B0 sky130_fd_sc_hd__a21o_1
XPRE1 CLK colen1 TM VSS VSS VDDP VDDP PRE_B1 sky130_fd_sc_hd__a21o_1
XPRE2 CLK colen2 TM VSS VSS VDDP VDDP PRE_B2 sky130_fd_sc_hd__a21o_1
XPRE3 CLK colen3 TM VSS VSS VDDP VDDP PRE_B3 sky130_fd_sc_hd__a21o_1
XRPR CLK VSS VSS VDDP VDDP RPRE_B sky130_fd_sc_hd__buf_1

* column select, write and injector
XSEL0 col0_held TM VSS VSS VDDP VDDP SEL_B0 sky130_fd_sc_hd__nor2_1
XWR0 TM CLK we_held col0_held VSS VSS VDDP VDDP WRITE0 sky130_fd_sc_hd__and4b_1
XWR1 TM CLK we_held col1_held VSS VSS VDDP VDDP WRITE1 sky130_fd_sc_hd__and4b_1
XWR2 TM CLK we_held col2_held VSS VSS VDDP VDDP WRITE2 sky130_fd_sc_hd__and4b_1
XWR3 TM CLK we_held col3_held VSS VSS VDDP VDDP WRITE3 sky130_fd_sc_hd__and4b_1
XINJ TM VSS VSS VDDP VDDP INJ_EN sky130_fd_sc_hd__buf_1

* predecode and control wiring, 40 um of metal a line
CwXA0_0 XA0_0 VSS 6f
CwXA1_0 XA1_0 VSS 6f
CwXA2_0 XA2_0 VSS 6f
CwXA3_0 XA3_0 VSS 6f
CwXA4_0 XA4_0 VSS 6f
CwXA5_0 XA5_0 VSS 6f
CwXA6_0 XA6_0 VSS 6f
CwXA7_0 XA7_0 VSS 6f
CwXA0_1 xa0_1 VSS 6f
CwXA1_1 xa1_1 VSS 6f
CwXA2_1 xa2_1 VSS 6f
CwXA3_1 xa3_1 VSS 6f
CwXA4_1 xa4_1 VSS 6f
CwXA5_1 xa5_1 VSS 6f
CwXA6_1 xa6_1 VSS 6f
CwXA7_1 XA7_1 VSS 6f
CwXA0_2 xa0_2 VSS 6f
CwXA1_2 xa1_2 VSS 6f
CwXA2_2 xa2_2 VSS 6f
CwXA3_2 xa3_2 VSS 6f
CwXA4_2 xa4_2 VSS 6f
CwXA5_2 xa5_2 VSS 6f
CwXA6_2 xa6_2 VSS 6f
CwXA7_2 XA7_2 VSS 6f
CwXA0_3 xa0_3 VSS 6f
CwXA1_3 xa1_3 VSS 6f
CwXA2_3 xa2_3 VSS 6f
CwXA3_3 xa3_3 VSS 6f
CwXA4_3 xa4_3 VSS 6f
CwXA5_3 xa5_3 VSS 6f
CwXA6_3 xa6_3 VSS 6f
CwXA7_3 XA7_3 VSS 6f
CwXB6 XB6 VSS 6f
CwXB7 XB7 VSS 6f
CwSTOP STOP_B VSS 6f
CwPRE0 PRE_B0 VSS 2f
CwPRE1 PRE_B1 VSS 2f
CwPRE2 PRE_B2 VSS 2f
CwPRE3 PRE_B3 VSS 2f
CwSEL0 SEL_B0 VSS 3f
CwWR0 WRITE0 VSS 2f
CwWR1 WRITE1 VSS 2f
CwWR2 WRITE2 VSS 2f
CwWR3 WRITE3 VSS 2f
.ends
