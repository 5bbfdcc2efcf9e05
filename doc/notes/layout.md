# Column core layout notes

The core is drawn by `layout/column_core.tcl` in Magic from the kit's device generators. It places three block cells, each drawn by its own script, and wires them on met3 and met4 over the cells:

| Cell | Script | Contents |
|---|---|---|
| `bitline_columns` | `layout/bitline_columns.tcl` | four precharge and equalizer groups and four mux pairs, column 0 on the left, the shared data lines below |
| `sense_amp` | `layout/sense_amp.tcl` | the latch with its isolation PMOS and output inverters, the NMOS pair as a common-centroid quad in four substrate-cut regions inside the guard ring |
| `tap_injector` | `layout/tap_injector.tcl` | the current and reference tap strings, one row of 18 segments each, and the 36 tap, reference and crossbar switches between them |

The block cells use li1, met1 and met2 only, and each port is a met2 pad. The top level reads the pads from the dict that each block's procedure returns, drops a via stack on each, and routes the five nets that join blocks (DL, DLB, BL0, BLB0 and VDDP). It keeps every met3 and met4 segment with its net and stops with an error when a new one comes within spacing of another net's, so a placement change cannot short two routes without notice. `make layout` writes `build/layout/column_core.gds`, a flattened copy for the substrate network script, and the network itself.

The injector's code decode (31 kit cells) left the core and became its own block, `injector_decode`, beside it. Inside the drawn core the kit cells would need substrate taps on VSS, which would join VSS to VSUB in the extraction and in the substrate, and the core has only one substrate tap, the guard ring.

## Failures met while drawing

- The MOS generator's bounding box is not centred on the gate when only one gate contact is drawn. Devices placed by their box corner came out off-centre, so the scripts place them from the measured margins or by the gate's centre.
- `getcell` places an instance by its box corner, not its origin. A block whose box did not start at (0, 0) returned pins 0.2 um off. Every block now starts its box at the origin.
- Magic refuses to place a generated cell on an exact copy of itself ("Can't place a cell on an exact copy of itself") and goes on. The second tap string landed on the first at the origin, and the layout silently held 16 resistors of 32. The string drawn at the origin is now drawn last.
- The pfet generator paints its own N-well a little past a shared well, which left notches (nwell.2a in both decks). The shared wells are drawn to the generator's edge.
- A procedure named `port` or `move` in a Tcl namespace hides Magic's own command of that name inside that namespace. The helpers are `draw::pin` and `core::shift`.
- `box values` returns microns once `units microns` is set, so a helper that scaled it by the internal grid put devices 200 times too close. `draw::selected_box` switches to internal units to read the box.
- Hierarchical extraction puts a finger's body on its subcell's own substrate node. Only flat extraction, which signoff uses, gives SUBA and SUBB.
- At w = 1.41 um the tap segments extract as the kit's fixed-width model, whose contact end is about 18% high with a few millivolts across it (tap and injector note). The strings are drawn at the 2.85 um width.

## Matching

The two sides of every pair were balanced on the extraction, net by net:

- SAE first coupled 0.47 fF into sn and 0.89 fF into snb, because its track ran beside only one crossing. It now runs between the two crossings, with its pad on the mirror axis.
- The body-tap stubs were longer near one spine (SUBA to snb 0.61 fF against SUBB to sn 0.50 fF). Every stub now runs to the farther track.
- DL and DLB first ran as adjacent met1 lines with VDDP shields, 9.8 fF each with 3.5 fF between them. They now lie on met1 and met2, swap tracks at the middle and carry no shields (3.6 fF each, 0.42 fF between them, within 0.003 fF of each other).
- BLB of the injector took the outer loop and carried 0.5 fF more than BL. Two dead-end stubs on BL bring the pair within 0.05 fF.
- The inner nodes sn and snb coupled by 3.76 fF. Shields between their crossings cut this to 1.58 fF, at about 3 fF more to ground on each.

## What the extraction did to the read

The extracted core loads the bitline and the latch more than the estimated wire loads did. At tt, with the first drawing, the split at SAE fell from 154 mV to 96 mV on the data lines and from 70 mV to 31 mV on the latch nodes, the read against 40 mV of offset failed at tt and ss, one of the four mode-change reads came back right, and the read energy rose from 0.92 pJ to 1.02 pJ. The latch alone took 0.48 ns at ss from SAE to its rising output, against 0.28 ns on the schematic.

Three things were changed in the drawing. The data lines were redrawn (above), which brought the split at tt back to 116 mV and the inner split to 39 mV, and the read against the offset and the mode-change reads passed again at tt. The inner nodes were shielded, which brought the latch at ss to 0.43 ns. Deleting wiring capacitors from a copy of the extracted netlist showed where the rest goes at ss: 0.38 ns without the sn-snb coupling, 0.35 ns without any wiring on sn and snb, 0.32 ns without wiring on sn, snb, tail, OUT and OUTB, against 0.28 ns on the schematic.

With the core as it is now, every read of the access testbench passes at every corner, including the reads against 40 mV of offset (split 121 mV on the data lines and 41 mV on the latch nodes at tt, 133 mV and 30 mV at ss). Two things stay open.

The read energy is 1.013 pJ at tt (energy design note). A compact drawing of the sense amplifier, with the tail under the pair and no shields, cut its switched wiring from 35.1 to 29.0 fF, but the sn-snb coupling rose to 3.0 fF and the read would have saved only about 9 fJ, so it was not adopted.

At ss the mode-change testbench's first reads after a power-down, and its read after test mode left 0.6 ns before CLK, all came back wrong. The waveforms of the first case show why. A power-down raised during the read of row 62 leaves one latch node at 0 V. After the wake that node is recharged through the isolation PMOS and the data line from BLB0, about 15 fF from 0 V against the 2 fF of the old estimate. BLB0 then recovers slowly through the precharge from VDDP while VDDP itself is still settling, and at the CLK edge on RDY it sits 44 mV under BL0. The read of row 63 pulls BL0 down, but the latch node on that side lags its data line, and the latch resolves a 1. RBLOK, which holds RDY back until the replica bitline is precharged, no longer tracks this recovery. The read after test mode fails the same way, because the strobe leaves a latch node low and the column precharge is off in test mode. A precharge of each latch node from VDDP, through two PMOS in series gated by RPRE_B and SAE, was drawn and tried (mode-change note). It fixed the four reads at ss but moved the sequencer's error and the aggressor's known step out of their rows, so it was taken out. An equalizer between the latch nodes, or a slower replica precharge for RDY, is next. Either way the datasheet needs a setup time from the fall of TM to CLK.
