* Body effect of one latch NMOS half where regeneration starts
* Gate and drain at the bitline level, source at the tail (0 V). The body
* probe_step above and below the source moves the drain current by
* gmb x 2 probe_step, and a 1 mV gate step by gm x 1 mV, so
* gmb/gm = |i(vdrain_up) - i(vdrain_down)| / 2 probe_step
*          / (|i(vdrain_gate) - i(vdrain_base)| / 1 mV).
Vlevel level 0 {vdd - 0.1}
Vlevel_up level_up 0 {vdd - 0.1 + 1m}
Vbody_up body_up 0 {probe_step}
Vbody_down body_down 0 {-probe_step}
Vdrain_base drain_base 0 {vdd - 0.1}
Vdrain_up drain_up 0 {vdd - 0.1}
Vdrain_down drain_down 0 {vdd - 0.1}
Vdrain_gate drain_gate 0 {vdd - 0.1}
Xhalf_base drain_base level 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.81 as=0.81 pd=6.54 ps=6.54
Xhalf_up drain_up level 0 body_up sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.81 as=0.81 pd=6.54 ps=6.54
Xhalf_down drain_down level 0 body_down sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.81 as=0.81 pd=6.54 ps=6.54
Xhalf_gate drain_gate level_up 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.81 as=0.81 pd=6.54 ps=6.54
