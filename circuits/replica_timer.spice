* Replica-bitline timer: replica wordline and bitline, latched detector, SAE and the wordline stop
.subckt replica_timer RSTART RPRE_B STOP_B SAE RBLOK FLAG_EN VDDP VDDC VSS

* replica wordline driver
* A quarter-scale copy of a row driver into a quarter of a local wordline's
* load, so it rises with the far end of the selected wordline. Long devices,
* since 0.42 um is the narrowest. STOP_B ends it on the trip.
XPA rn RSTART VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.11 as=0.11 pd=1.38 ps=1.38
XPB rn STOP_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.11 as=0.11 pd=1.38 ps=1.38
XNA rn RSTART rs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.11 as=0.06 pd=1.38 ps=0.69
XNB rs STOP_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.06 as=0.11 pd=0.69 ps=1.38
XPW rwl rn VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XNW rwl rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38

* replica wordline load, a quarter of a local wordline (about 7 fF with the cells)
Rwrwl rwl rwlf 20
XGL VSS rwlf VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.24 pd=3.5 ps=3.5
Cwrwl rwlf VSS 3f

* replica cells
* k = 2 read stacks on a quarter-height bitline fall 8 times as fast as a bitline
XR1A rbl rwlf r1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.057 as=0.113 pd=0.69 ps=1.38
XR1D r1 VDDC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XR2A rbl rwlf r2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.057 as=0.113 pd=0.69 ps=1.38
XR2D r2 VDDC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22

* quarter-height replica bitline, 16 rows of wire and 14 idle cells storing 1
XRL rbl VSS VDDC VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=0.82 as=0.82 pd=9.7 ps=9.7
Cwrbl rbl VSS 16f

* replica precharge
XPR rbl RPRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22

* trip detector
* A NOR of the replica bitline and SAE. Once SAE is up, its pull-up stack is
* cut, so a replica bitline parked near the trip draws no crowbar current.
* The strong pull-up stack puts the trip near 1.1 V at tt, 0.7 V below VDDP.
XD1P d1m rbl VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54
XD1S d1 SAE d1m VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54
XD1N d1 rbl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XD1R d1 SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38

* trip latch, STOP_B = not ((d1 or SAE) and RSTART)
* Set by the trip and held through SAE, cleared while RSTART is low, so it
* cannot release while the timed lines are still enabled at the fall of CLK.
* The pull-down stack drives STOP_B into control (about 20 fF) and the SAE driver.
XLN1 STOP_B RSTART lm VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.2 pd=3.54 ps=1.77
XLN2 lm d1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2 as=0.41 pd=1.77 ps=3.54
XLN3 lm SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XLP1 STOP_B RSTART VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XLP2 lp d1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.06 pd=1.38 ps=0.69
XLP3 STOP_B SAE lp VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.11 pd=0.69 ps=1.38

* SAE driver
* SAE drives the latch tail and both isolation gates, about 10 fF with wire.
XD3P SAE STOP_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XD3N SAE STOP_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54

* precharged flag
* Used only from the release of power-down until RDY is latched. While
* FLAG_EN is low the pass device takes its gate off the replica bitline and
* its input is held low, so it neither loads the line nor toggles.
XFI flag_en_b FLAG_EN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XFIN flag_en_b FLAG_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XFP fin flag_en_b rbl VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XFH fin flag_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
* strong pull-up against a long pull-down sets the trip near 80% of VDDP
XK1P rbln fin VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XK1N rbln fin VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.11 as=0.11 pd=1.38 ps=1.38
XK2P RBLOK rbln VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XK2N RBLOK rbln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38

* switched per read: RWL 7 fF, rn 2 fF, replica bitline 20 fF over about 0.8 V,
* d1 3 fF, STOP_B 20 fF in control and 7 fF here, SAE 10 fF
Cwsae SAE VSS 3f
Cwd1 d1 VSS 0.5f
Cwstop STOP_B VSS 1f
.ends
