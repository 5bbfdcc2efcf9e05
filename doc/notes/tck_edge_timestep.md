# Test clock edges and "timestep too small"

The first co-simulation of the offset sequencer stopped at 145 ns with "Timestep too small" on `vdd#branch` and a step of 2.5e-23 s, which is one unit in the last place of the time. The test clock was `pulse(0 {vdd} 5n 50p 50p 4.95n 10n)` with `tran 20p 400n`. The failure is not in d_cosim or the bridges. A deck with only that pulse and two unloaded sky130_fd_sc_hd buf_2 cells stops the same way at 125 ns, and moving the reset or the pulse delay only moves the failing edge. It runs through with 100 ps clock edges, with a time step of 10 ps or 100 ps, or with a maximum step of 50 ps.

We now give the test clock 100 ps edges (`pulse(0 {vdd} 5n 100p 100p 4.9n 10n)`). If a bench that includes the sequencer stops at a clock edge with a step of about 1e-23 s, change the edge time or the time step before looking at the circuit.
