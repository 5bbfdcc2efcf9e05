* Write driver of one column
.subckt write_driver BL BLB WRITE D VDDP VSS

* data inverter
XDP db D VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
XDN db D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.38 ps=1.38

* pull-down stacks
* 2 um a device pulls 110 fF of bitline below the cell's trip in about 0.3 ns
* against the cell's 0.42 um pull-up
XWA BL WRITE sa VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.27 pd=4.54 ps=2.27
XDA sa db VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.27 as=0.54 pd=2.27 ps=4.54
XWB BLB WRITE sb VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.27 pd=4.54 ps=2.27
XDB sb D VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.27 as=0.54 pd=2.27 ps=4.54

Cwdb db VSS 0.5f

* nothing switches in a read, and DW only when the written data changes
.ends
