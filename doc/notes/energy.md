# Read energy above 1 pJ

The access bench reads 1.69 pJ at tt for one whole cycle (VDD and VDDC), against 1.0 pJ. It read 1.59 pJ while the input latches of control had their outputs tied to the pins, because the bench sources then charged those nets. To see where it goes, a scratch copy of the read path fed each group of blocks from its own ideal supply (access bench at tt, same stimulus):

| Supply group | Energy (pJ) |
|---|---|
| control (of which the 12 input latches 0.15) | 0.54 |
| wordline drivers and rows | 0.19 |
| column core (four bitline pairs, mux, sense amplifier) | 0.65 |
| replica timer | 0.28 |
| output latch, write driver, power block | 0.04 |

The largest term is the bitline swing. A selected cell pulls its bitline down at about 1.8 V/ns at tt, and all four columns of the row are read, while the wordline falls 0.45 ns after SAE, so each bitline swings about 0.8 V.

Attempts so far, each measured with the access bench at tt:

1. Faster stop path. SAE now reaches the timed line through an a21oi and a 2-input AND whose decode settles in the low phase (it went through a nand2, an and2 and a 4-input AND). The wordline stop moved from 0.55 ns to 0.45 ns after SAE, but the replica tracking fix made in the same step let SAE fire later with more signal (194 mV), and the cycle stayed at 1.59 pJ (1.69 pJ with the input latches working).
2. Replica start without the load of a timed line (and2_0, no dummy gates). 1.55 pJ, but the split at SAE fell from 194 mV to 63 mV at tt, which leaves too little for the slow corner and for offset. Not kept.
3. Stronger timed-line drivers (and2_4 on XA and RSTART). The column core fell by 0.07 pJ and control rose by 0.06 pJ, so no gain. Not kept.

The row stays open. The next step is to end the wordline at the row driver from the replica detector, before SAE is buffered, and to replace the 12 kit latches by latches that share one clock buffer.
