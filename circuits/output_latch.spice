* SR latch holding the last read
.subckt output_latch OUT OUTB QP VDDP VSS

* cross-coupled NOR pair, set by OUT and reset by OUTB
XP1 n1 OUTB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XP2 QP qn n1 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XN1 QP OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XN2 QP qn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XP3 n2 OUT VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XP4 qn QP n2 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XN3 qn OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XN4 qn QP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38

Cwqp QP VSS 1f
Cwqn qn VSS 0.5f
.ends
