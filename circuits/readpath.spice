* Vilsa read path: one critical column, 64 rows, wordline to latched data
.subckt readpath VDD VDDC VSS VSUB SUBA SUBB CLK A5 A4 A3 A2 A1 A0 COL3 COL2 COL1 COL0
+ WE D TM CODE4 CODE3 CODE2 CODE1 CODE0 PD ITEST Q RDY BG BGB

* power
XPWR PD VDD VDDP qp rblok flag_en Q RDY pdc VSS power

* control
XCTL CLK A5 A4 A3 A2 A1 A0 COL3 COL2 COL1 COL0 WE D TM stop_b
+ xa7_0 xa6_0 xa5_0 xa4_0 xa3_0 xa2_0 xa1_0 xa0_0 xa7_1 xa7_2 xa7_3 xb7 xb6
+ pre_b3 pre_b2 pre_b1 pre_b0 rpre_b rstart sel_b3 sel_b2 sel_b1 sel_b0
+ write3 write2 write1 write0 dw read inj_en VDDP VSS control

* local wordlines of column 0, rows 48 to 63, critical cell at the far end of each
XWD48 xa0_0 xb6 wln48 pdc VDDP VSS wordline_driver
XWR48 wln48 wl48 VSS wordline_rows
XWD49 xa1_0 xb6 wln49 pdc VDDP VSS wordline_driver
XWR49 wln49 wl49 VSS wordline_rows
XWD50 xa2_0 xb6 wln50 pdc VDDP VSS wordline_driver
XWR50 wln50 wl50 VSS wordline_rows
XWD51 xa3_0 xb6 wln51 pdc VDDP VSS wordline_driver
XWR51 wln51 wl51 VSS wordline_rows
XWD52 xa4_0 xb6 wln52 pdc VDDP VSS wordline_driver
XWR52 wln52 wl52 VSS wordline_rows
XWD53 xa5_0 xb6 wln53 pdc VDDP VSS wordline_driver
XWR53 wln53 wl53 VSS wordline_rows
XWD54 xa6_0 xb6 wln54 pdc VDDP VSS wordline_driver
XWR54 wln54 wl54 VSS wordline_rows
XWD55 xa7_0 xb6 wln55 pdc VDDP VSS wordline_driver
XWR55 wln55 wl55 VSS wordline_rows
XWD56 xa0_0 xb7 wln56 pdc VDDP VSS wordline_driver
XWR56 wln56 wl56 VSS wordline_rows
XWD57 xa1_0 xb7 wln57 pdc VDDP VSS wordline_driver
XWR57 wln57 wl57 VSS wordline_rows
XWD58 xa2_0 xb7 wln58 pdc VDDP VSS wordline_driver
XWR58 wln58 wl58 VSS wordline_rows
XWD59 xa3_0 xb7 wln59 pdc VDDP VSS wordline_driver
XWR59 wln59 wl59 VSS wordline_rows
XWD60 xa4_0 xb7 wln60 pdc VDDP VSS wordline_driver
XWR60 wln60 wl60 VSS wordline_rows
XWD61 xa5_0 xb7 wln61 pdc VDDP VSS wordline_driver
XWR61 wln61 wl61 VSS wordline_rows
XWD62 xa6_0 xb7 wln62 pdc VDDP VSS wordline_driver
XWR62 wln62 wl62 VSS wordline_rows
XWD63 xa7_0 xb7 wln63 pdc VDDP VSS wordline_driver
XWR63 wln63 wl63 VSS wordline_rows

* local wordlines of row 63 in the load columns
XWD63_1 xa7_1 xb7 wln63_1 pdc VDDP VSS wordline_driver
XWR63_1 wln63_1 wl63_1 VSS wordline_rows
XWD63_2 xa7_2 xb7 wln63_2 pdc VDDP VSS wordline_driver
XWR63_2 wln63_2 wl63_2 VSS wordline_rows
XWD63_3 xa7_3 xb7 wln63_3 pdc VDDP VSS wordline_driver
XWR63_3 wln63_3 wl63_3 VSS wordline_rows

* critical column
XCOL bl0 blb0 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63
+ BG BGB write0 dw VDDC VDDP VSS column

* load columns, 63 undrawn rows, a drawn cell on row 63 and a write driver each
XLR1 bl1 blb1 blf1 blbf1 BG BGB VSS bitline_rows rows=63
XLC1 blf1 blbf1 wl63_1 VDDC VSS bitcell
XLW1 bl1 blb1 write1 dw VDDP VSS write_driver
XLR2 bl2 blb2 blf2 blbf2 BG BGB VSS bitline_rows rows=63
XLC2 blf2 blbf2 wl63_2 VDDC VSS bitcell
XLW2 bl2 blb2 write2 dw VDDP VSS write_driver
XLR3 bl3 blb3 blf3 blbf3 BG BGB VSS bitline_rows rows=63
XLC3 blf3 blbf3 wl63_3 VDDC VSS bitcell
XLW3 bl3 blb3 write3 dw VDDP VSS write_driver

* core
XCORE bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_b3 pre_b2 pre_b1 pre_b0 sel_b3 sel_b2 sel_b1 sel_b0
+ sae out outb select15_b select14_b select13_b select12_b select11_b select10_b select9_b select8_b
+ select7_b select6_b select5_b select4_b select3_b select2_b select1_b select0_b
+ pull_bl_b pull_blb_b ITEST VDDP VSS SUBA SUBB VSUB column_core

* offset test code decode
XDEC CODE4 CODE3 CODE2 CODE1 CODE0 inj_en
+ select0_b select1_b select2_b select3_b select4_b select5_b select6_b select7_b
+ select8_b select9_b select10_b select11_b select12_b select13_b select14_b select15_b
+ pull_bl_b pull_blb_b VDDP VSS injector_decode

* timing and output
XRT rstart rpre_b read stop_b sae rblok flag_en VDDP VDDC VSS replica_timer
XOL out outb qp VDDP VSS output_latch
.ends
