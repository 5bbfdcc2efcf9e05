# Wordline stop path

A read ends its wordline on the replica's trip. The replica timer's detector sets a latch, and a second gate beside that latch pulls STOP_B low unless the cycle is a write. STOP_B turns off the column's wordline-enable gate in control, and the timed line XA and the row driver follow, so the stop passes STOP_B, wlenb, XA, the row driver's NAND and its inverter. Every 100 ps of wordline after the trip costs about 0.02 pJ of bitline restore in one column, so the path is sized for energy first and speed second.

## First cut

SAE ended the wordline through control (a21oi, and2 onto XA, then the row driver), 0.45 ns after SAE. With all four columns of the row open, each bitline swung about 1.1 V.

## Write qualification in the stop gate

With local wordlines, the first version put STOP_B into an o211ai-like gate a column, wlenb = not ((STOP_B or WE) and CLK and colen). The write term needs a PMOS in series with the STOP_B PMOS, and a series pair that charges 26 fF of wlenb must be wide, which loaded STOP_B with four wide PMOS. The far end of the wordline fell 0.54 ns after STOP_B, and the column swung 1.0 V (access testbench at tt, scratch copy).

Moving the write term ahead of the column gates (one shared enable gate, then an inverter, then a NAND a column) left STOP_B one small load but added two stages. The wordline still fell 0.53 ns after STOP_B, because each stage took 70 to 130 ps with the slow edges of the one before.

The write term now sits in the replica timer. A gate beside the trip latch computes STOP_B = not ((trip or SAE) and RSTART and READ), where READ is the latched WE inverted, so STOP_B never falls in a write, while SAE still comes from the latch. Control's column gate is then a NAND3 of CLK, colen and STOP_B with a single STOP_B pull-up. The far end of the wordline falls 0.43 ns after STOP_B at tt and 0.65 ns at ss (access testbench, one run a corner).

## Where the remaining time goes

At tt the stop takes about 0.12 ns for wlenb to rise, 0.13 ns for XA to fall and 0.15 ns for the row driver and the wire. Each of these stages drives eight gates of which one matters, and widening any of them costs more in its own switched charge than it saves in bitline restore (about 5 fF, or 0.016 pJ, against 0.006 pJ for 30 ps). The plan's aim of 0.2 ns from trip to wordline fall is therefore not met, and the bitline of column 0 swings about 0.65 V at tt.
