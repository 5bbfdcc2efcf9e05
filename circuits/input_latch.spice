* Input latch, transparent while CLK is low, single clock phase
.subckt input_latch D CLK Q QB VDDP VSS

* Two clocked-inverter stages gated by CLK alone, so no clock node inside the
* latch toggles from VDDP. Once CLK is high the first stage can only fall and
* the second ignores it. The clocked devices are narrow, which keeps the CLK
* load at 1.06 um a latch, the same as a kit latch's GATE_N input.

* first stage, x = not D while CLK is low
XP1 m1 D VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XP2 x CLK m1 VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XN1 x D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38

* second stage, Q = not x while CLK is low
XP3 m2 x VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XP4 Q CLK m2 VDDP sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XN3 Q x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38

* output inverter and keeper
* Q floats high through the whole high phase, so a long-channel inverter
* from QB holds it. Its 0.42/2 pull-down gives way to the second stage's
* pull-up stack in the low phase at every corner.
XPO QB Q VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XNO QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XPK Q QB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.11 as=0.11 pd=1.38 ps=1.38
XNK Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.11 as=0.11 pd=1.38 ps=1.38

Cwx x VSS 0.3f
Cwq Q VSS 0.5f
.ends
