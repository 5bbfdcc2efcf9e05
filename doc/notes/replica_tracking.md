# Replica timer fired before the wordline

In the first access run at tt, SAE rose 0.47 ns after CLK while the selected wordline was still at 0 V, so the latch resolved on no signal and row 62 read as 0. The replica start came through one buffer and the replica wordline driver was a full-size NAND into a quarter-size inverter, so the replica wordline was up about 0.4 ns before the real one, which passes through the predecode and a heavily loaded XA line.

RSTART is now made by the same gate types as the timed predecode path (or2b, a21oi, and2) and carries the load of a timed line, and every stage of the replica wordline driver has a quarter of the row driver's strength (long-channel NAND devices, since 0.42 um is the narrowest). SAE now fires 0.88 ns after CLK with about 190 mV on the bitline pair at tt, and 137 mV at ss.
