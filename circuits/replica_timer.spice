* Replica-bitline timer: replica wordline and bitline, latched detector, SAE and the wordline stop
.subckt replica_timer RSTART RPRE_B READ STOP_B SAE RBLOK FLAG_EN VDDP VDDC VSS

* replica wordline driver
* The row driver's NAND into a half-size inverter and a quarter of a local
* wordline's load, so the replica wordline leads the selected one slightly.
* The replica path has three more gates to SAE than the bitline has, and this
* lead lets it fire at about 100 mV of data-line split at tt.
XPA rn RSTART VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XPB rn lb VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XNA rn RSTART rs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.11 as=0.06 pd=1.38 ps=0.69
XNB rs lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.09 as=0.17 pd=0.91 ps=1.82
XPW rwl rn VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XNW rwl rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22

* replica wordline load, a quarter of a local wordline (about 7 fF with the cells)
Rwrwl rwl rwlf 20
XGL VSS rwlf VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.24 pd=3.5 ps=3.5
Cwrwl rwlf VSS 3f

* replica cells
* One read stack on a replica bitline of 10 rows falls about 5 times as fast
* as a bitline. The short line keeps the replica's switched charge small, and
* the slow fall lets the latch stop it near the trip. The pull-down sits on
* lb, at VDDP like a cell's stored 1 until the latch sets, so the replica
* bitline stops one gate after the trip instead of running to 0 V while the
* replica wordline falls. A second access gate keeps the wordline's load.
XR1A rbl rwlf r1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.057 as=0.113 pd=0.69 ps=1.38
XR1D r1 lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XR2A VSS rwlf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.057 as=0.113 pd=0.69 ps=1.38

* replica bitline, 10 rows of wire and 8 idle cells storing 1
XRL rbl VSS VDDC VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.47 as=0.47 pd=5.6 ps=5.6
Cwrbl rbl VSS 10f

* replica precharge
XPR rbl RPRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82

* trip detector
* An inverter on the replica bitline with a wide pull-up against a long
* pull-down, which puts the trip near 1 V at tt. Its pull-down is cut once the
* latch has set, so a replica bitline parked near the trip draws no crowbar current.
XD1P d1 rbl VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XD1N d1 rbl d1n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.11 as=0.11 pd=1.38 ps=1.38
XD1S d1n lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22

* trip latch, lb = not ((d1 or SAE) and RSTART)
* Set by the trip and held through SAE, cleared while RSTART is low, so it
* cannot release while the timed lines are still enabled at the fall of CLK.
XLN1 lb RSTART lm VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.2 pd=3.54 ps=1.77
XLN2 lm d1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=1.27 ps=2.54
XLN3 lm SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XLP1 lb RSTART VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XLP2 lp d1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.06 pd=1.38 ps=0.69
XLP3 lb SAE lp VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.11 pd=0.69 ps=1.38

* wordline stop, STOP_B = not ((d1 or SAE) and RSTART and READ)
* The same function with READ added, in parallel with the latch rather than
* behind it, so the stop leaves one gate after the trip. READ low holds it off
* in a write. It drives the four column gates in control and the wire to them
* (about 24 fF).
XSN1 STOP_B RSTART sm1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.27 pd=4.54 ps=2.27
XSN2 sm1 READ sm2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.27 as=0.27 pd=2.27 ps=2.27
XSN3 sm2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2 as=0.41 pd=1.77 ps=3.54
XSN4 sm2 SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XSP1 STOP_B RSTART VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XSP2 STOP_B READ VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XSP3 sp d1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.06 pd=1.38 ps=0.69
XSP4 STOP_B SAE sp VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.11 pd=0.69 ps=1.38

* SAE driver, reads only
* SAE = not lb and READ. In a write the latch would set one inner node to 0 V
* while the PMOS mux holds the data line near 0.85 V, and that node then
* recovers only slowly through the isolation device, so a read right after the
* write or after a wake started from it could decide wrong. SAE drives the
* latch tail and both isolation gates, about 10 fF with wire.
XD3P SAE lb sae_p VDDP sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.41 as=0.81 pd=3.27 ps=6.54 $ stacked pair of 3 um, SAE about 25 ps later at ss than from one 2 um device
XD3Q sae_p read_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.41 pd=6.54 ps=3.27
XD3N SAE lb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XD3R SAE read_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38 $ holds SAE low, static
XIRP read_b READ VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38
XIRN read_b READ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38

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

* switched per read: RWL 8 fF, rn 3 fF, replica bitline 17 fF over about 1.7 V,
* d1 9 fF, lb 14 fF, STOP_B 22 fF with control's gates, SAE 15 fF
Cwsae SAE VSS 3f
Cwd1 d1 VSS 0.5f
Cwlb lb VSS 1f
Cwstop STOP_B VSS 1f
.ends
