# Read energy

The access testbench reads 0.930 pJ at tt for one whole read cycle from VDD and VDDC (row 63 after row 62, same group and column), against the specification's 1 pJ. The table below splits that read by supply group. It comes from `make energy` at revision bb43164 with a clean tree (05:24 UTC on 2026-12-25). The script copies the access testbench and the circuits under `build/energy/`, gives each group of instances its own 0 V source on its rail, and integrates each source over the same 28 to 36 ns window. The groups add up to the testbench's own figure. A net's charge is booked to the group that drives it.

Since SAE fires in reads only (mode-change note), its driver has a stacked pull-up and an inverter of READ. `make energy` at 09:07 UTC on revision 92116a2 then gives 0.934 pJ, with the detector, trip latch and SAE driver group at 0.106 pJ against 0.100 and the sense amplifier's group at 0.065 against 0.067. The table keeps the earlier run.

| Group | First cut (pJ) | Now (pJ) | Plan budget (pJ) |
|---|---|---|---|
| bitline restore (column core precharge, data lines) | 0.60 | 0.183 | 0.12 |
| wordline drivers and wordline rows | 0.19 | 0.092 | 0.08 |
| wordline enable, timed lines and their gate loads | 0.17 | 0.158 | 0.15 |
| input latches | 0.14 | 0.000 | 0.10 |
| decode, precharge drivers, write and select | 0.09 | 0.046 | 0.07 |
| replica start (RSTART and its load) | 0.135 | 0.090 | |
| replica wordline driver | 0.054 | 0.038 | |
| replica bitline and cells | 0.073 | 0.050 | |
| detector, trip latch and SAE driver | 0.11 | 0.100 | |
| wordline stop (STOP_B) | | 0.071 | |
| replica total, with SAE | 0.37 | 0.349 | 0.25 |
| precharged flag | 0.039 | 0.000 | 0.01 |
| mux, sense amplifier, injector | 0.05 | 0.067 | 0.05 |
| output latch and power block | 0.03 | 0.036 | 0.03 |
| Total | 1.69 | 0.930 | 0.86 |

The first-cut column is the split from the review of the first cut, with its groups drawn slightly differently. The input latches show no energy here because no input changes in this cycle.

## What took the energy out

- Local wordlines. A read opens the eight cells of column 0 only, and the other three columns stay precharged. With the precharge released only in the selected column, PRE_B also toggles one column's gates.
- Stop from the replica. The replica timer's trip latch sets SAE and, in a read, pulls STOP_B low one gate after the trip. STOP_B closes the column's wordline-enable gate, and the far end of the wordline falls 0.43 ns after STOP_B at tt (see the wordline stop path note). The bitline of column 0 swings about 0.7 V.
- Single-phase input latches (see the input latch note). They draw from VDDP only when their input changes.
- A short replica bitline (10 rows) with one read stack, whose pull-down the trip latch turns off, so the replica bitline stops at about 0.1 V instead of running below ground. The precharged flag is enabled only from the release of power-down until RDY is latched.

## On the extracted core

With the drawn core extracted, the same read takes 1.013 pJ at tt, over the specification's 1 pJ. `make energy` now takes the core from its extraction (the precharge devices are found by their PRE_B gates, and the wiring capacitors go with the core group). At 12:37 UTC on revision cad4bbc, with the access testbench's operating-point fix and edits to documents uncommitted, the groups that moved are:

| Group | Schematic (pJ) | Extracted core (pJ) |
|---|---|---|
| bitline restore (column core precharge, data lines, latch nodes restored through them) | 0.183 | 0.219 |
| mux, sense amplifier, injector | 0.065 | 0.088 |
| detector, trip latch and SAE driver | 0.106 | 0.120 |
| decode, precharge drivers, write and select | 0.046 | 0.053 |
| Total | 0.934 | 1.013 |

The sense amplifier's own wiring takes a full swing every read: the falling inner node about 10.9 fF, the tail 7.4 fF, SAE 3.5 fF and the rising output 1.9 fF, about 76 fJ in all. The restore group carries the inner node, because it is recharged from the data line through the isolation PMOS. Column 0's bitline carries about 8 fF more than its estimate, most of it in the injector's crossbar and the route to it.

Three changes were tried on the drawing:

1. The data lines were redrawn without shields, 9.8 fF to 3.6 fF each. The read went from 1.021 to 1.014 pJ, and the injector placed beside column 0 took off about 5 fJ more. The 1.009 pJ that `make energy` gave at 12:14 UTC came from a first version of the new body-effect prediction in the access testbench, which put about 2 V on SUBA and SUBB inside the energy window, so the figure above is the one to use.
2. The latch's inner nodes were shielded from each other. Their coupling fell from 3.76 to 1.58 fF, but each node gained about 3 fF to ground, so the energy did not move.
3. A compact drawing of the sense amplifier, with the tail under the pair and the shields removed, cut the sense amplifier's switched wiring from 35.1 to 29.0 fF, but the sn-snb coupling rose to 3.0 fF and the read would have saved only about 9 fJ. It was not adopted.

The row stays open in `signoff/pending`. The next step is to redraw the sense amplifier's lower half right under the ring, with the tail inside it, and to look again at the timed lines in control, the largest periphery group.

## Where it still goes

The replica is the largest overrun against the plan. Its start copies one timed line's load, its stop line reaches the four column gates, and the detector, trip latch and SAE driver switch about 30 fF between them. The bitline restore is next, because the stop path still takes about 0.43 ns from the trip to the far end of the wordline. Widening that path costs more in its own switched charge than it saves on the bitline.

## Other cycles

The access testbench prints two more figures beside energy_pj, for the datasheet. A read that changes row group and column (energy_change_pj, measured on the cycle whose low phase carries that change) reads 1.70 pJ at tt. Six input latches switch their outputs and the decoder behind them, and one group line with 32 row-driver inputs (about 60 fF) rises while the other falls. The plan's estimate of about 0.09 pJ for this change was far too low. A write cycle (energy_write_pj) reads 1.11 pJ, because the written column's bitline is pulled to 0 V and restored. These two figures are from the access testbench at tt in the CI run of revision bb43164 and gate nothing.
