* 4:1 column mux, one column's PMOS pass pair
.subckt column_mux BL BLB DL DLB SEL_B VDDP

* 1.5 um keeps the pair under 2 kohm near VDDP, so the data lines follow
* the bitlines within the 0.55 ns sensing budget
XMA BL SEL_B DL VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54
XMB BLB SEL_B DLB VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54

* SEL_B (5 fF) switches only on a change of column
.ends
