* Offset test tap string, 2.5 mV a step at 5 uA
.subckt tap_string VDDP TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 ITEST SUB

* Segments, 500 ohm each
* The string hangs straight from VDDP, which is tap 0 of the injector.
* w = 1.41 sets the head to 345.8/(1.409+0.156) = 221 ohm, and the body is then
* 325 (l+0.247)/1.409 = 279 ohm for l = 0.965, using the kit's leff = l + 0.247.
Xseg1 VDDP TAP1 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg2 TAP1 TAP2 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg3 TAP2 TAP3 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg4 TAP3 TAP4 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg5 TAP4 TAP5 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg6 TAP5 TAP6 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg7 TAP6 TAP7 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg8 TAP7 TAP8 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg9 TAP8 TAP9 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg10 TAP9 TAP10 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg11 TAP10 TAP11 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg12 TAP11 TAP12 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg13 TAP12 TAP13 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg14 TAP13 TAP14 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg15 TAP14 TAP15 SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xseg16 TAP15 ITEST SUB sky130_fd_pr__res_high_po w=1.41 l=0.965

* End dummies
Xdummy_top VDDP VDDP SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
Xdummy_bottom ITEST ITEST SUB sky130_fd_pr__res_high_po w=1.41 l=0.965
.ends
