* Critical column: 16 drawn rows at the far end, 48 undrawn rows, write driver
.subckt column BL BLB WL48 WL49 WL50 WL51 WL52 WL53 WL54 WL55 WL56 WL57 WL58 WL59 WL60 WL61 WL62 WL63
+ BG BGB WRITE DW VDDC VDDP VSS

* near end
XWD BL BLB WRITE DW VDDP VSS write_driver
XROWS BL BLB blf blbf BG BGB VSS bitline_rows rows=48

* drawn rows 48 to 63
XC48 blf blbf WL48 VDDC VSS bitcell
XC49 blf blbf WL49 VDDC VSS bitcell
XC50 blf blbf WL50 VDDC VSS bitcell
XC51 blf blbf WL51 VDDC VSS bitcell
XC52 blf blbf WL52 VDDC VSS bitcell
XC53 blf blbf WL53 VDDC VSS bitcell
XC54 blf blbf WL54 VDDC VSS bitcell
XC55 blf blbf WL55 VDDC VSS bitcell
XC56 blf blbf WL56 VDDC VSS bitcell
XC57 blf blbf WL57 VDDC VSS bitcell
XC58 blf blbf WL58 VDDC VSS bitcell
XC59 blf blbf WL59 VDDC VSS bitcell
XC60 blf blbf WL60 VDDC VSS bitcell
XC61 blf blbf WL61 VDDC VSS bitcell
XC62 blf blbf WL62 VDDC VSS bitcell
XC63 blf blbf WL63 VDDC VSS bitcell

* 16 rows of bitline wire beyond the undrawn rows, 1.0 fF a row
Cwblf blf VSS 16f
Cwblbf blbf VSS 16f
.ends
