* Bitline precharge and equalizer
.subckt precharge BL BLB PRE_B VDDP

* pull-ups
* 1 um restores a written bitline (110 fF from 0 V) within the 2 ns low phase
XPA BL PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPB BLB PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* equalizer
XEQ BL PRE_B BLB VDDP sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54

* switched per read, selected column only: PRE_B 4 fF, and the bitline swing
* (about 85 fF over 0.65 V on one side at tt) restored from VDDP
.ends
