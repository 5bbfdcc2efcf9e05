# Input latches

## Kit latches spent their energy on the clock

The twelve input latches were sky130_fd_sc_hd__dlxtn_1 and dlxbn_1 cells. Each one buffers GATE_N through two internal inverters, so both internal clock nodes swing on every cycle whether or not the data moves. With the local wordlines in place the latches took 0.143 pJ of a 1.088 pJ read (`make energy` at tt, revision 4eb8a54 with the local wordlines), the largest clocked item after the bitline restore.

They are now `input_latch`, two clocked inverters driven by CLK alone (single-phase, transparent while CLK is low). No node inside the latch follows the clock, so a latch draws from VDDP only when its input changes. Its CLK load is 1.06 um of gate, the same as the kit latch's GATE_N pin. The read of the access testbench, which changes no input between the two reads, dropped from 1.088 pJ to 0.941 pJ with nothing else changed (access testbench at tt).

## The first keeper held the output

The second stage of a single-phase latch leaves its output floating high for the whole high phase, so a long-channel inverter from QB holds it. In the first version that keeper had a 0.42/1.0 pull-down and the second stage a 0.64/0.42 PMOS stack. The pull-down won, A0 never reached the decoder, and the row-63 read of the access testbench returned row 62 (XA7 stayed low). The keeper's pull-down is now 0.42/2.0 and the stack 0.84/0.64, and both reads are right at all five corners (access testbench, one run a corner).

## Decode too slow for a 0.4 ns setup at ss

With the single-phase latches the pattern testbench read 4 to 27 of 32 bits at ss (1.62 V, -40 C), with every input changing 0.4 ns before the edge. Each cycle's address comes after the opposite drawn row, and the latch and the decoder behind it took about 0.5 ns at ss, so the previous row's timed line opened for a moment and the replica fired before the new wordline had split the bitlines. The latch's output inverters were widened, its keeper's pull-down is now clocked so that nothing fights the second stage in the low phase, and the pins now need 0.6 ns of setup (hold stays 0.6 ns). The pattern testbench drives that window and reads all 32 bits and all 10 column-write checks at tt and at ss (pattern testbench, one run a corner on revision 2df5442).
