* Row driver: NAND of the predecode lines, final inverter, power-down clamp
.subckt wordline_driver XA XB WL PDC VDDP VSS

* NAND2, small input load since each predecode line carries 8 of them
XPA nb XA VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XPB nb XB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XNA nb XA ns VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=1.27
XNB ns XB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54

* final inverter
* 4 um raises 65 fF of wordline in about 0.15 ns at ss, at a fanout of 5 from the NAND
XPW WL nb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XNW WL nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54

* clamp, held on from VDD while VDDP collapses
XCL WL PDC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38

Cwnb nb VSS 1f
.ends
