* Access gates of the 31 other cells on a row, four RC sections
.subckt wordline_rows WLN WLF VSS

* 62 access gates (0.42/0.15), about 15 a section, channel tied low as in a
* cell whose storage node sits at 0 V, which is the larger gate load.
* Wire: 10 um of metal with a poly strap a section, 40 ohm and 2 fF.
XG1 VSS WLN VSS VSS sky130_fd_pr__nfet_01v8 w=6.51 l=0.15 ad=0.91 as=0.91 pd=13.6 ps=13.6
CwN WLN VSS 1f
Rw1 WLN w1 40
Cw1 w1 VSS 2f
XG2 VSS w1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.51 l=0.15 ad=0.91 as=0.91 pd=13.6 ps=13.6
Rw2 w1 w2 40
Cw2 w2 VSS 2f
XG3 VSS w2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.51 l=0.15 ad=0.91 as=0.91 pd=13.6 ps=13.6
Rw3 w2 w3 40
Cw3 w3 VSS 2f
XG4 VSS w3 VSS VSS sky130_fd_pr__nfet_01v8 w=6.51 l=0.15 ad=0.91 as=0.91 pd=13.6 ps=13.6
Rw4 w3 WLF 40
CwF WLF VSS 1f
.ends
