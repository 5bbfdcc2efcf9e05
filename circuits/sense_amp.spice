* Latch-type sense amplifier with PMOS isolation
.subckt sense_amp DL DLB SAE OUT OUTB VDDP VSS SUBA SUBB VSUB

* isolation
* opens while SAE is low, so the inner nodes follow the data lines
XIA DL SAE sn VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XIB DLB SAE snb VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* matched NMOS pair
* 1.5 um2 a device gives about 4 mV of pair sigma, the largest term of the offset budget
XNA sn snb tail SUBA sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.81 as=0.81 pd=6.54 ps=6.54
XNB snb sn tail SUBB sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.81 as=0.81 pd=6.54 ps=6.54

* PMOS pair
* enters once the inner nodes have split, so 0.75 um2 is enough
XPA sn snb VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.41 as=0.41 pd=3.54 ps=3.54
XPB snb sn VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.41 as=0.41 pd=3.54 ps=3.54

* tail
XT tail SAE VSS VSUB sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* output inverters, equal loads on both inner nodes
* Skewed low (trip near 0.6 V): both inner nodes dip together to about 0.8 V
* before the latch splits, and a centred inverter would pulse both SR inputs.
XOPA OUT snb VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22 $ raises OUT into 5 fF, 50 ps faster at ss than 0.42 um
XONA OUT snb VSS VSUB sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54 $ 2.4 times the pull-up keeps the trip
XOPB OUTB sn VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22 $ matches XOPA
XONB OUTB sn VSS VSUB sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54 $ matches XONA

* switched per read: SAE gates 4 fF, the falling inner node and the data line
* behind it about 8 fF, tail 3 fF, one of OUT and OUTB 6 fF
.ends
