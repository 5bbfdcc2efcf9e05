* Offset test tap string, 2.5 mV a step at 5 uA
.subckt tap_string VDDP TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 ITEST SUB

* Segments, 500 ohm each
* The string hangs straight from VDDP, which is tap 0 of the injector.
* 500 ohm gives the 2.5 mV step at the 5 uA bench current. The 2.85 um model is
* used because the 1.41 um one has about 615 ohm of end resistance at a few
* millivolts, more than a whole segment. ngspice gives 500.3 ohm a segment at
* l = 2.95, tt, 27 C.
Xseg1 VDDP TAP1 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg2 TAP1 TAP2 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg3 TAP2 TAP3 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg4 TAP3 TAP4 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg5 TAP4 TAP5 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg6 TAP5 TAP6 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg7 TAP6 TAP7 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg8 TAP7 TAP8 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg9 TAP8 TAP9 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg10 TAP9 TAP10 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg11 TAP10 TAP11 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg12 TAP11 TAP12 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg13 TAP12 TAP13 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg14 TAP13 TAP14 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg15 TAP14 TAP15 SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xseg16 TAP15 ITEST SUB sky130_fd_pr__res_high_po_2p85 l=2.95

* End dummies
Xdummy_top VDDP VDDP SUB sky130_fd_pr__res_high_po_2p85 l=2.95
Xdummy_bottom ITEST ITEST SUB sky130_fd_pr__res_high_po_2p85 l=2.95
.ends
