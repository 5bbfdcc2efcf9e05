* SR latch holding the last read
.subckt output_latch OUT OUTB QP VDDP VSS

* Set and reset each drive QP through a single device. Setting takes one
* inversion more, which the set inverter and the wide pull-up win back, so both
* edges of Q take about the same time. Each keeper half is switched off by the
* input that drives QP against it, so no driver fights the keeper.
* Switched per read: setb (about 8 fF) on a read of 1, and QP (about 14 fF with
* its wire to the isolation gate) and qn (2 fF) when Q changes.

* set inverter
XSP setb OUT VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38 $ restores setb in the precharge, untimed
XSN setb OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ pulls the 8 fF of setb down in about 60 ps at ss

* QP drivers
XPS QP setb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54 $ QP rises in about 60 ps at ss, which balances the extra stage
XNR QP OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ with XK2, the same gate width on OUTB as the set inverter on OUT

* keeper
XK1 QP qn kp VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.06 pd=1.38 ps=0.69 $ holds only, minimum
XK2 kp OUTB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.11 pd=0.69 ps=1.38 $ off while OUTB resets
XK3 QP qn kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.06 pd=1.38 ps=0.69 $ holds only, minimum
XK4 kn setb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.11 pd=0.69 ps=1.38 $ off while setb sets
XQP qn QP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38 $ state for the keeper only, minimum
XQN qn QP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38 $ state for the keeper only, minimum

Cwqp QP VSS 1f
Cwqn qn VSS 0.5f
Cwsetb setb VSS 0.5f
.ends
