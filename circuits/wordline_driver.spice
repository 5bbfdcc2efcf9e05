* Row driver of one local wordline: NAND of the timed and group lines, inverter, power-down clamp
.subckt wordline_driver XA XB WL PDC VDDP VSS

* NAND2
* Eight of these hang on each timed line, so the XA input stays at 1.48 um
* (about 2.5 fF). XA is the top NMOS, because XB has settled and its device
* is already on when XA rises. The XA pull-up is the wordline stop, into 6 fF.
XPA nb XA VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XPB nb XB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XNA nb XA ns VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.09 pd=1.82 ps=0.91
XNB ns XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.09 as=0.17 pd=0.91 ps=1.82

* final inverter
* Local wordline about 27 fF (16 access gates and 83 um of met1). 1.2 um raises
* it in about 0.12 ns at tt, and the 1 um pull-down ends it in about 60 ps.
XPW WL nb VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.32 as=0.32 pd=2.94 ps=2.94
XNW WL nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* clamp, held on from VDD while VDDP collapses
XCL WL PDC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38

* switched per read: nb 5 fF, WL 27 fF with the rows
Cwnb nb VSS 0.8f
.ends
