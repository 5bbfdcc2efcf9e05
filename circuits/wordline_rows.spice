* Rest of one local wordline: the 7 other cells of its column and the full row of wire
.subckt wordline_rows WLN WLF VSS

* Cell 2.6 um wide on a 2.7 um row pitch, of which four met1 wordline tracks
* at 0.14/0.14 um take 1.1 um. A local wordline runs the whole row, 32 cells
* or 83 um of met1: 74 ohm and about 12.5 fF with both neighbour tracks.
* It carries one cell in four, the critical one at the far end.

* 14 access gates (0.42/0.15), channels tied low as in a cell storing 0 on
* that side, which is the larger gate load
XG1 VSS WLN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.24 pd=3.5 ps=3.5
CwN WLN VSS 1.5f
Rw1 WLN w1 18.5
Cw1 w1 VSS 3.1f
XG2 VSS w1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.24 pd=3.5 ps=3.5
Rw2 w1 w2 18.5
Cw2 w2 VSS 3.1f
XG3 VSS w2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.24 pd=3.5 ps=3.5
Rw3 w2 w3 18.5
Cw3 w3 VSS 3.1f
XG4 VSS w3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.12 pd=1.8 ps=1.8
Rw4 w3 WLF 18.5
CwF WLF VSS 1.6f
.ends
