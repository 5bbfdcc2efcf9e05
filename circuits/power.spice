* Periphery power gating and wake detection
.subckt power PD VDD VDDP QP RBLOK FLAG_EN Q RDY PDC VSS

* PD buffers
XIpd PD VSS VSS VDD VDD PD_B sky130_fd_sc_hd__inv_2 $ fans out to seven gates
XIhg PD_B VSS VSS VDD VDD HG sky130_fd_sc_hd__inv_8 $ 100 um header gate, about 0.2 pF
XIpdc PD_B VSS VSS VDD VDD PDC sky130_fd_sc_hd__inv_2 $ 16 wordline clamps
CwPdb PD_B VSS 8f
CwHg HG VSS 25f
CwPdc PDC VSS 25f

* Header
* Twenty 5 um fingers (100 um) bring VDDP to 90% in 2 ns at ss. The hvt device leaks only about 0.1 nA/um at ff and 125 C.
XH1 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH2 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH3 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH4 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH5 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH6 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH7 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH8 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH9 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH10 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH11 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH12 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH13 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH14 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH15 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH16 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH17 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH18 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH19 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH20 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* VDDP decoupling
* Four 20 um squares, 3.2 pF, carry the wordline edge. The header refills them between cycles.
XD1 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XD2 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XD3 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XD4 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
CwVddp VDDP VSS 20f

* Reference divider, 13/23 of VDD
* Both dividers repeat one 1.6 kohm unit, so the trip ratio 13/14 (92.9% of VDD) holds at every corner.
XRRT1 VDD REFT1 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRT2 REFT1 REFT2 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRT3 REFT2 REFT3 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRT4 REFT3 REFT4 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRT5 REFT4 REFT5 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRT6 REFT5 REFT6 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRT7 REFT6 REFT7 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRT8 REFT7 REFT8 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRT9 REFT8 REFT9 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRT10 REFT9 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRB1 VREF REFB1 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRB2 REFB1 REFB2 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRB3 REFB2 REFB3 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRB4 REFB3 REFB4 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRB5 REFB4 REFB5 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRB6 REFB5 REFB6 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRB7 REFB6 REFB7 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRB8 REFB7 REFB8 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRB9 REFB8 REFB9 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRB10 REFB9 REFB10 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRB11 REFB10 REFB11 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRB12 REFB11 REFB12 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRRB13 REFB12 REFLOW VSS sky130_fd_pr__res_high_po w=0.35 l=1
XNRS REFLOW EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1% of the 21 kohm leg

* Sense divider, 14/23 of VDDP
XRST1 VDDP SENT1 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRST2 SENT1 SENT2 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRST3 SENT2 SENT3 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRST4 SENT3 SENT4 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRST5 SENT4 SENT5 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRST6 SENT5 SENT6 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRST7 SENT6 SENT7 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRST8 SENT7 SENT8 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRST9 SENT8 SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRSB1 SENSE SENB1 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRSB2 SENB1 SENB2 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRSB3 SENB2 SENB3 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRSB4 SENB3 SENB4 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRSB5 SENB4 SENB5 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRSB6 SENB5 SENB6 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRSB7 SENB6 SENB7 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRSB8 SENB7 SENB8 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRSB9 SENB8 SENB9 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRSB10 SENB9 SENB10 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRSB11 SENB10 SENB11 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRSB12 SENB11 SENB12 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRSB13 SENB12 SENB13 VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRSB14 SENB13 SENLOW VSS sky130_fd_pr__res_high_po w=0.35 l=1
XNSS SENLOW EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XNRS

* Comparator
* The pair sits near 0.57 VDD, where an NMOS pair with a PMOS mirror has headroom at 1.62 V.
XNS OUT_B SENSE TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel for offset
XNR MIR VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XNS
XPM MIR MIR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so MIR stays near the inverter trip at ss
XPO OUT_B MIR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XPM
XNT TAIL EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, so the mirror keeps its headroom at ss
XPU OUT_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds not-good while disabled
XIg OUT_B VSS VSS VDD VDD GOOD sky130_fd_sc_hd__inv_1

* Ready latch
* The detector and both dividers are enabled only from PD release until the latch is set.
XNset GOOD RBLOK PD_B VSS VSS VDD VDD SET_B sky130_fd_sc_hd__nand3_1 $ PD_B cuts the stack at VSS
XNlat SET_B LAT_B VSS VSS VDD VDD LAT sky130_fd_sc_hd__nand2_1
XNlatb LAT PD_B VSS VSS VDD VDD LAT_B sky130_fd_sc_hd__nand2_1 $ PD clears the latch
XAen PD_B LAT_B VSS VSS VDD VDD EN sky130_fd_sc_hd__and2_1
CwEn EN VSS 5f

* the replica's precharged flag runs on the same enable
XBflag EN VSS VSS VDD VDD FLAG_EN sky130_fd_sc_hd__buf_1
CwFlag FLAG_EN VSS 5f

* Isolation
XNq QP PD_B VSS VSS VDD VDD Q_B sky130_fd_sc_hd__nand2_2 $ PD_B on the bottom device, twice nand2_1 for the rise of Q
XIq Q_B VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_2 $ Q into its wire and a flip-flop input, about 5 fF
XNrdy LAT PD_B VSS VSS VDD VDD RDY_B sky130_fd_sc_hd__nand2_1
XIrdy RDY_B VSS VSS VDD VDD RDY sky130_fd_sc_hd__inv_2
CwQp QP VSS 5f
CwRblok RBLOK VSS 5f

.ends
