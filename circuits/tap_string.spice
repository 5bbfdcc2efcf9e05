* Offset test tap string, 2.5 mV a step at 5 uA
.subckt tap_string VDDP TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 ITEST SUB

* Top strap
* TAP0 is the VDDP end of the string but leaves as its own pin, so a short m1 strap
* joins them (0.124 ohm/sq x 4 sq, 0.5 ohm, 2.5 uV at I_TEST and common to every tap).
Rstrap VDDP TAP0 sky130_fd_pr__res_generic_m1 w=0.5 l=2

* Segments, 500 ohm each
* w = 1.41 sets the head to 345.8/(1.409+0.156) = 221 ohm, and the body is then
* 325 (l+0.247)/1.409 = 279 ohm for l = 0.963, using the kit's leff = l + 0.247.
Xseg1 TAP0 TAP1 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg2 TAP1 TAP2 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg3 TAP2 TAP3 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg4 TAP3 TAP4 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg5 TAP4 TAP5 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg6 TAP5 TAP6 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg7 TAP6 TAP7 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg8 TAP7 TAP8 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg9 TAP8 TAP9 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg10 TAP9 TAP10 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg11 TAP10 TAP11 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg12 TAP11 TAP12 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg13 TAP12 TAP13 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg14 TAP13 TAP14 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg15 TAP14 TAP15 SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xseg16 TAP15 ITEST SUB sky130_fd_pr__res_high_po w=1.41 l=0.963

* End dummies
Xdummy_top VDDP VDDP SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
Xdummy_bottom ITEST ITEST SUB sky130_fd_pr__res_high_po w=1.41 l=0.963
.ends
