# Input latches

## Kit latches spent their energy on the clock

The twelve input latches were sky130_fd_sc_hd__dlxtn_1 and dlxbn_1 cells. Each one buffers GATE_N through two internal inverters, so both internal clock nodes swing on every cycle whether or not the data moves. With the local wordlines in place the latches took 0.143 pJ of a 1.088 pJ read (`make energy` at tt, revision 4eb8a54 with the local wordlines), the largest clocked item after the bitline restore.

They are now `input_latch`, two clocked inverters driven by CLK alone (single-phase, transparent while CLK is low). No node inside the latch follows the clock, so a latch draws from VDDP only when its input changes. Its CLK load is 1.06 um of gate, the same as the kit latch's GATE_N pin. The read of the access testbench, which changes no input between the two reads, dropped from 1.088 pJ to 0.941 pJ with nothing else changed (access testbench at tt).

## The first keeper held the output

The second stage of a single-phase latch leaves its output floating high for the whole high phase, so a long-channel inverter from QB holds it. In the first version that keeper had a 0.42/1.0 pull-down and the second stage a 0.64/0.42 PMOS stack. The pull-down won, A0 never reached the decoder, and the row-63 read of the access testbench returned row 62 (XA7 stayed low). The keeper's pull-down is now 0.42/2.0 and the stack 0.84/0.64, and both reads are right at all five corners (access testbench, one run a corner).
