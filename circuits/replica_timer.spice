* Replica-bitline timer: quarter-scale replica wordline and bitline, SAE detector
.subckt replica_timer RSTART RPRE_B SAE RBLOK VDDP VDDC VSS

* replica wordline driver, gated off by its own SAE
* Quarter strength of the row driver at every stage (long NAND devices, since
* 0.42 um is the narrowest), so the replica wordline rises with a real one.
XPA rn RSTART VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.11 as=0.11 pd=1.38 ps=1.38
XPB rn saeb VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.11 as=0.11 pd=1.38 ps=1.38
XNA rn RSTART rs VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.14 as=0.07 pd=1.54 ps=0.77
XNB rs saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.07 as=0.14 pd=0.77 ps=1.54
XPW rwl rn VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNW rwl rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38

* replica wordline load, a quarter of a row (15 access gates) in one section
Rwrwl rwl rwlf 40
XGL VSS rwlf VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.88 as=0.88 pd=13.2 ps=13.2
Cwrwl rwlf VSS 2f

* replica cells
* k = 8, so two read stacks on the quarter-height bitline fall 8 times as fast as
* a bitline and the detector trips at about 120 mV of bitline swing
XR1A rbl rwlf r1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.057 as=0.113 pd=0.69 ps=1.38
XR1D r1 VDDC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XR2A rbl rwlf r2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.057 as=0.113 pd=0.69 ps=1.38
XR2D r2 VDDC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22

* quarter-height replica bitline, 14 idle cells storing 1 so they do not leak
XRL rbl VSS VDDC VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=0.82 as=0.82 pd=9.7 ps=9.7
Cwrbl rbl VSS 9f

* replica precharge
XPR rbl RPRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* SAE detector and driver
XD1P d1 rbl VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XD1N d1 rbl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XD2P saeb d1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54
XD2N saeb d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2 as=0.2 pd=2.04 ps=2.04
* SAE drives the latch tail, both isolation gates and two gates in control, about 15 fF
XD3P SAE saeb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XD3N SAE saeb VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* precharged flag
* strong pull-up against a long pull-down sets the trip near 80% of VDDP
XK1P rbln rbl VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XK1N rbln rbl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.11 as=0.11 pd=1.38 ps=1.38
XK2P RBLOK rbln VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XK2N RBLOK rbln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38

Cwsae SAE VSS 4f
Cwd1 d1 VSS 0.5f
Cwsaeb saeb VSS 1f
.ends
