* 6T bit cell, logic rules
.subckt bitcell BL BLB WL VDDC VSS

* cross-coupled inverters
* pull-down at twice the access width keeps the cell ratio at 2 for read stability
XPL Q QB VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XNL Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPR QB Q VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XNR QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22

* access pair
* minimum width, so the weak pull-up can still be overwritten through it
XAL BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.057 as=0.113 pd=0.69 ps=1.38
XAR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.057 as=0.113 pd=0.69 ps=1.38

* cell wiring
Cwq Q VSS 0.3f
Cwqb QB VSS 0.3f
.ends
