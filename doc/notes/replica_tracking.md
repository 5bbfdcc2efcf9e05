# Replica timer fired before the wordline

In the first access run at tt, SAE rose 0.47 ns after CLK while the selected wordline was still at 0 V, so the latch resolved on no signal and row 62 read as 0. The replica start came through one buffer and the replica wordline driver was a full-size NAND into a quarter-size inverter, so the replica wordline was up about 0.4 ns before the real one, which passes through the predecode and a heavily loaded XA line.

RSTART is now made by the same gate types as the timed predecode path (or2b, a21oi, and2) and carries the load of a timed line, and every stage of the replica wordline driver has a quarter of the row driver's strength (long-channel NAND devices, since 0.42 um is the narrowest). SAE now fires 0.88 ns after CLK with about 190 mV on the bitline pair at tt, and 137 mV at ss.

## Detector tripped late on a fast replica bitline

The latched detector first sat on a quarter-height replica bitline with two read stacks. An inverter on that line cannot trip high, because its PMOS only turns on once the line is about 0.55 V below VDDP while the NMOS is already strong. With the line falling at about 10 V/ns, the trip came near 0.6 V, and the latch, SAE and the end of the replica wordline followed another 0.1 ns later. By then the replica bitline was at 0 V and the bitline pair had split by 290 to 440 mV at tt (access testbench, scratch copies). The detector's pull-down is now 0.42/0.5, the replica bitline is short with one read stack (about 5 V/ns), and the trip latch turns the read stack's pull-down off, so the replica bitline stops near 0.1 V at tt instead of below ground.

## Replica start moved with its load

Trimming the dummy load on RSTART from seven to five row-driver inputs and its wire from 6 fF to 3 fF made the replica wordline rise 0.19 ns ahead of the selected one, and SAE fired at 22 mV of split at tt (access testbench, scratch copy). The copy of the timed-line gate and the replica NAND's RSTART device (now 0.42/0.3) were resized together with the single read stack of the section above, which leaves the replica wordline about 0.15 ns ahead of the far end of the selected wordline, as the replica path has three more gates to SAE than the bitline has.

## Too little split for the offset read at sf

With an 8-row replica bitline SAE fired at about 105 mV on the data lines at tt, and the latch's inner nodes carried 33 to 39 mV at the moment the isolation turned off. The read against 40 mV of applied offset passed at all five corners in the full run on revision 2df5442, and failed at sf in the CI run on revision 15b0b53, after the replica's spare read stack became a plain gate load and the line got a little faster. The replica bitline is now 10 rows, which fires SAE at 105 to 135 mV on the data lines and gives 40 to 62 mV on the inner nodes over the five corners, for 0.005 pJ more at tt (access testbench, one run a corner).
