# Crossing runs

CI runs every testbench at the specification's five corners, and each of those ties the MOS corner to one supply, one temperature and one passive corner. The specification's ranges (supply 1.62 to 1.98 V, temperature -40 to 125 C) also allow the combinations in between, and before the corners count as closed we run each block's shortest testbench once at those crossings. The crossings live in their own configuration outside `signoff/`, so CI never picks them up, and a Tcl runner runs them and collects the figures.

## The crossings

The configuration includes the read path's own configuration, so every bench and row is the same as in CI, and adds four corners. SKY130 moves resistors and capacitors together, so res and cap are both low or both high.

| Corner | MOS | Supply (V) | Temperature (C) | Res and cap | Nearest CI corner | What it crosses |
|---|---|---|---|---|---|---|
| ss_cold_passives_low | ss | 1.62 | -40 | low | ss | slow and cold transistors against fast passives |
| ff_hot_low_supply | ff | 1.62 | 125 | low | ff, sf | fast and hot transistors at the low supply |
| ff_hot_low_supply_passives_high | ff | 1.62 | 125 | high | sf | the same with slow passives, or sf with fast NMOS |
| ff_hot_passives_high | ff | 1.98 | 125 | high | ff | fast and hot transistors against slow passives |

Slow and cold at 1.62 V is the CI corner ss itself, so the slow crossing only swaps its passives. VDDC follows VDD at every crossing, as at the CI corners.

Each crossing runs the access, wake, sleep and power_block testbenches. The offset testbench runs at the three hot crossings and at ff and sf, once with every cell storing 0 and once with every cell storing 1. The deck's `stored` parameter sets the drawn cells and the undrawn rows together, and its default of 0 is the pattern CI uses. With 0 the off cells leak from BL, with 1 from BLB. The nearest CI corners (ss, ff and sf) are run again in the same tree, so that a change since the last CI run cannot pass for an effect of the crossing.

## Running them

    make crossings

The target lives in `mk/crossings.mk`, which the Makefile includes after `mk/rtl.mk`. It prepares the tools, the sequencer and the generated netlists as `make tt` does and then runs `tclsh crossings/run.tcl`. Outside the Makefile, `make -f mk/crossings.mk crossings` runs the same script on what is already built. Neither is part of `make test` or CI.

The runner starts every (testbench, corner) pair with `signoff sim crossings/crossings.toml BENCH --corner C --samples 0`, each in its own folder `build/crossings/RUN/`, at most three at a time. Each run's signoff output is kept in `build/crossings/RUN.log`. When all have ended, it reads every figure that ngspice printed (signoff's own figure line is cut short) into one table in `build/crossings/summary.txt`, with the revision, the uncommitted files and each run's wall time, and prints the rows that signoff judged. The uncommitted diff of `circuits/` and `benches/` goes to `build/crossings/changes.diff`.

A run fails when it prints no figure, prints a figure that is not a number, leaves no ngspice log or reports a figure as not measured. It also fails when signoff ends with a non-zero status that no missed row explains (signoff sim exits with 1 when a row is missed). The target then exits non-zero. A missed row is recorded in the summary and is not a failure of the run.

The mismatch rows of the offset testbench are left out by `--samples 0`, so the offset runs print figures but judge no row. `--corner` puts the crossing in place of each row's corners, so rows that the specification states at one corner (read energy at tt, sleep current at ff) are also judged at the crossings.

## Results

All figures come from one run of `make crossings` started at 09:08 UTC on 2026-12-25, on revision 4d66e9a with a clean tree, in which SAE fires in reads only. The 38 runs took 15 minutes of wall time with three at a time. Every run printed its figures and no run failed. A first run at 07:35 UTC, before SAE was gated and with the offset, access and wake testbenches uncommitted, gave the same verdicts.

Every row of the read path is met at every crossing, except the read-energy row at ff_hot_passives_high, which the specification states at tt only (see below). Each crossing sits next to its nearest CI corner.

| Figure | Limit | ss_cold_passives_low | ss | ff_hot_low_supply | ff_hot_low_supply_passives_high | sf | ff_hot_passives_high | ff |
|---|---|---|---|---|---|---|---|---|
| access.access_ns | at most 4.0 ns | 1.774 | 1.773 | 1.186 | 1.185 | 1.388 | 0.888 | 0.889 |
| access.read_ok | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| access.offset_read_ok | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| access.split_mv | printed | 159.4 | 159.1 | 99.0 | 98.9 | 122.5 | 117.9 | 118.1 |
| access.split_inner_mv | printed | 54.6 | 54.5 | 39.0 | 38.9 | 47.5 | 59.9 | 60.4 |
| access.energy_pj | at most 1.0 pJ at tt | 0.733 | 0.734 | 0.884 | 0.886 | 0.780 | 1.438 | 1.436 |
| access.write_ok | printed | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| wake.wake_ns | at most 15 ns | 5.25 | 5.69 | 5.15 | 5.55 | 4.45 | 4.14 | 3.89 |
| wake.vddp_at_clk_pct | at least 90% | 98.0 | 99.0 | 98.4 | 98.1 | 99.5 | 99.2 | 98.8 |
| sleep.ipd_ua | at most 2 uA at ff | 0.000086 | 0.000086 | 0.0141 | 0.0141 | 0.0030 | 0.0215 | 0.0215 |
| power_block.trip_pct | at least 90% | 93.04 | 93.01 | 93.14 | 93.11 | 93.19 | 93.30 | 93.33 |
| power_block.vddp_at_rdy_pct | at least 90% | 98.15 | 98.16 | 96.39 | 96.15 | 98.18 | 97.46 | 97.20 |
| power_block.rdy_drops | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The passive corners reach only the kit's own passives. These are the MIM decoupling and the polysilicon divider of the power block and the polysilicon tap string, while the wire loads of every block are fixed estimates. Between a crossing and the corner with the same transistors, supply and temperature, the access times and read energy therefore move by 0.3% at most, the splits by 1.3% at most and the sleep current by less than 0.01%. The passives do show in the wake. The low passives take 0.44 ns off the wake at ss (5.25 ns against 5.69 ns), and the high ones add 0.40 ns at ff and 1.62 V (5.55 ns against 5.15 ns). The slowest RDY of the power block alone is also at ff_hot_low_supply_passives_high (4.42 ns against 3.89 ns at ff_hot_low_supply and 2.92 ns at sf in the first run), with VDDP at 96.15% of VDD when RDY rises. That is the lowest of all corners run and still 6 points above the row.

The new corner worth watching is fast and hot transistors at the low supply. There the data lines have split by only 99.0 mV at SAE and the latch nodes by 39.0 mV when the isolation turns off, against 118.1 mV and 60.4 mV at ff and 122.5 mV and 47.5 mV at sf. SAE's gating moved every split up by 10 to 14 mV against the first run, because SAE now comes about 20 ps later. These are the smallest splits of any corner, CI's included. The read against the 40 mV offset still passes there. Once the drawn core is extracted, this crossing is the one to repeat first for the offset read.

## Offset testbench hot, both stored patterns

The runs carry no mismatch, so the swept offset is the bench's own balance and any move with the stored pattern is the leakage.

| Corner | Stored | offset_mv | seq_offset_mv | seq_error_mv | droop_mv, strobes 1 to 5 | Largest droop_error_mv magnitude |
|---|---|---|---|---|---|---|
| ff_hot_low_supply | 0 | -0.125 | -1.25 | 1.125 | 2.11 to 3.16 | 0.121 |
| ff_hot_low_supply | 1 | -0.125 | -1.25 | 1.125 | 2.11 to 3.16 | 0.126 |
| ff_hot_low_supply_passives_high | 0 | -0.125 | 1.25 | 1.375 | 1.65 to 2.55 | 0.125 |
| ff_hot_low_supply_passives_high | 1 | -0.125 | 1.25 | 1.375 | 1.65 to 2.55 | 0.118 |
| ff_hot_passives_high | 0 | -0.125 | 1.25 | 1.375 | 2.15 to 3.03 | 0.130 |
| ff_hot_passives_high | 1 | -0.125 | -1.25 | 1.125 | 2.15 to 3.03 | 0.125 |
| ff | 0 | -0.125 | 1.25 | 1.375 | 2.69 to 3.73 | 0.142 |
| ff | 1 | -0.125 | -1.25 | 1.125 | 2.69 to 3.73 | 0.141 |
| sf | 0 | -0.125 | -1.25 | 1.125 | 1.73 to 2.51 | 0.038 |
| sf | 1 | -0.125 | -1.25 | 1.125 | 1.73 to 2.51 | 0.050 |

The stored pattern does not move the swept offset by even one 0.125 mV step. In a scratch deck of column 0 alone (ff, 1.98 V, 125 C, res and cap high, both bitlines held at VDD, every wordline off, same revision, at 07:50 UTC), the column drew 9.98 nA from BL and 0.29 nA from BLB with 0 stored, and 0.75 nA and 9.52 nA with 1 stored. Through the bench's 1 kohm sources that is about 10 uV, and through the tap string in test mode well under 0.1 mV.

The sequencer's answer does flip between +1.25 mV and -1.25 mV with the pattern at ff_hot_passives_high and at ff. The sequencer's first strobe compares the bitlines at a level of 0 mV, and the bench's balance of -0.125 mV is only a tenth of a code step from it. A shift of a few tens of microvolts is therefore enough to change that sign decision, and the rest of the search follows it. The sign of droop_error_mv follows the sign of the search and not the pattern. The error against the sweep is 1.375 mV at worst, inside the agreement row's 3 mV. The droop is 1.6 to 3.7 mV with an error of at most 0.14 mV, against 1.8 to 2.8 mV and under 0.01 mV at tt (Offset and aggressor bench notes, section Test-mode levels arrive low at SAE).

The settling residual is taken against the nominal 2.5 mV a code step, and at these corners the string's step is not 2.5 mV, because I_TEST stays at 5 uA while the res_high_po segments move with the resistor corner and the temperature. The residual halves from strobe to strobe with the code (3.45 mV at code 8 and 0.45 mV at code 1 at sf in the first run, a step of about 2.93 mV), so it is the step's error and not settling, which leaves under 0.01 mV at tt. The tester takes this out by calibrating I_TEST from two forced currents at ITEST (design review, finding 10), and the agreement row runs at tt, where the nominal current is right.

## Misses and failures

The only missed row is read energy at ff_hot_passives_high, 1.438 pJ against 1.0 pJ. The specification states read energy at tt, and the row is judged here only because `--corner` replaces each row's corners. The same row is missed in the same way at the corner ff in this run (1.436 pJ), and the crossing differs from ff by 0.1%, because the passives carry almost none of the read's charge. The ff figure matches the 1.436 pJ that the README's results give for ff. It is not a miss of the specification and needs no mend.

No run failed, and no block stopped working at any crossing.

## Open items

- The runs are on the schematic with estimated wire loads, so the passive corners reach only the kit's passives. Once the core is drawn and extracted, the crossings need running again, because the extracted wiring will then follow the res and cap corners.
- The offset testbench runs without mismatch here. A mismatch draw at a hot crossing needs the mismatch rows at corners other than tt, which the specification does not ask for.
- The smallest read split is at ff_hot_low_supply (see Results). It is met, but it is the case to watch after extraction.
