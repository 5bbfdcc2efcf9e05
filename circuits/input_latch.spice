* Input latch, transparent while CLK is low, single clock phase
.subckt input_latch D CLK Q QB VDDP VSS

* Two clocked-inverter stages gated by CLK alone, so no clock node inside the
* latch toggles from VDDP. Once CLK is high the first stage can only fall and
* the second ignores it. The clocked devices (2.26 um of CLK load a latch)
* are sized so that D is held within the 0.4 ns setup time at ss and -40 C,
* where PMOS stacks are at their weakest.

* first stage, x = not D while CLK is low
XP1 m1 D VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XP2 x CLK m1 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XN1 x D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38

* second stage, y = not x while CLK is low
XP3 m2 x VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54
XP4 y CLK m2 VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XN3 y x VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82

* keeper
* y floats through the high phase, so a small inverter and a weak keeper
* hold it against leakage. The keeper's pull-down is clocked, so that in the
* low phase nothing fights the second stage's weak pull-up stack at ss and
* -40 C. Its own inverter lets the loop settle before CLK closes even when
* QB is still moving its load.
XPS yk y VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XNS yk y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XPK y yk VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.11 as=0.11 pd=1.38 ps=1.38
XNK y yk kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.06 pd=1.38 ps=0.69
XNC kn CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.11 pd=0.69 ps=1.38

* outputs
* Each drives up to four write-driver or decoder inputs and 20 um of wire
* (about 20 fF). QB is the wider, because the decoder takes the complements
* (a2n to a0n) and they must arrive within the setup time at ss.
XPB QB y VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XNB QB y VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPQ Q QB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54
XNQ Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22

* switched only when D changes: x 3 fF, y 5 fF, yk 1 fF, QB and Q with their loads
Cwx x VSS 0.3f
Cwy y VSS 0.3f
.ends
