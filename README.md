# Vilsa read path

Vilsa is the read path of a power-gated SRAM scratchpad bank on SKY130 1.8 V devices, from the wordline driver to the latched data bit. It serves one critical column of 64 rows behind a 4:1 column mux, with 16 drawn 6T cells (rows 48 to 63) at the far end of the bitline and the other rows as junction and wire loads. A replica bitline times sense enable, a PMOS header gates the periphery supply, and a tap-string injector with a successive-approximation sequencer lets a tester measure the sense amplifier's offset.

Everything here is a first cut on schematics at the typical corner. No block is drawn yet.

## Block diagram

```
 CLK A[5:0] COL[3:0] WE D TM CODE[4:0]                   PD
  |      |      |    |  |  |     |                         |
  v      v      v    v  v  v     |                         v
 control: input latches, row predecode, column      power (VDD): hvt header,
 select, write and replica start (kit cells)        3.2 pF VDDP decoupling,
  | XA[7:0] XB[7:6]  PRE_B SEL_B[3:0]               VDDP-good comparator,
  | WRITE DW RSTART RPRE_B INJ_EN  |                RDY latch, wordline clamp
  v                                |                drive, AND isolation of Q, RDY
 wordline_driver x16 -> wordline_rows (31 other cells each)
  | WL48..WL63                     |
  v                                v
 column: bitcell x16 + bitline_rows (48) + write_driver    three load columns:
  | BL0 BLB0                                               bitline_rows (63) and
  v                                                        one bitcell on row 63
 column_core: precharge x4, column_mux x4, sense_amp,
              tap_string + injector (ITEST, CODE[4:0])
  ^ SAE                    | OUT OUTB
 replica_timer             v
 (quarter-scale replica   output_latch (SR) -- QP --> power --> Q
  wordline and bitline)
```

Each block is one hand-written SPICE subcircuit in `circuits/`. The leaf blocks are listed in `signoff/readpath.toml`, and `column`, `column_core` and `readpath` are included by the testbenches.

## Results

Values at the typical corner (1.8 V, 27 C) on the schematic with estimated wire loads, from the run named in the last column. The limits are the specification's.

| Figure | Limit | Value at tt | Source | Run |
|---|---|---|---|---|
| pattern.bits_ok (function_tt) | at least 32 | 32 (32 at every corner) | schematic | full run |
| access.access_ns | at most 4.0 ns (stretch 2.5) | 1.30 ns (2.12 at ss) | schematic | full run |
| access.energy_pj | at most 1.0 pJ | 1.69 pJ, not met | schematic | full run |
| offset.offset_mv, sigma of 30 samples | at most 10 mV (stretch 6) | 5.94 mV | schematic | full run |
| offset.seq_error_mv, worst of 30 samples | at most 3 mV | 2.38 mV | schematic | full run |
| wake.wake_ns | at most 15 ns | 3.43 ns (5.89 at ss) | schematic | full run |
| sleep.ipd_ua | at most 2 uA at ff | 0.021 uA at ff | schematic | full run |
| aggressor.shift_guarded_mv | at most 5 mV | 0 mV (bisection step 0.25 mV) | schematic | full run |
| aggressor.shift_unguarded_mv | printed | 0.25 mV | schematic | full run |
| model.access_error_pct | at most 10% | not built | | |
| sequencer and flow rows | | not built | | |

"Full run" is `signoff run signoff/readpath.toml -j 8` of 23:01 UTC on 2026-12-24 on this revision, which ended SIGNOFF OPEN. Every figure is on schematics with estimated wire loads, since no block is drawn yet.

Read energy by supply group, from a scratch copy of the access testbench at tt that fed each group from its own supply (the groups add up to the 1.69 pJ of the access testbench):

| Group | Energy (pJ) |
|---|---|
| control (12 input latches 0.15) | 0.54 |
| wordline drivers and rows | 0.19 |
| column core (four bitline pairs, mux, sense amplifier) | 0.65 |
| replica timer | 0.28 |
| output latch, write driver, power block | 0.04 |

## Commands

`signoff` is a tool the project needs (it must be on the PATH). Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run every testbench of the read path at the typical corner, with a summary of the rows in `build/tt_summary.txt` and every figure printed (it fails when a testbench gives no figure):

    make tt

Run the project's tests:

    make test

Both install any missing Debian package (Tcl, Icarus Verilog, Verilator, Yosys, ngspice) and build the sequencer first. CI (`.ci/run`) runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | periphery supply, 1.62 to 1.98 V, through the header to VDDP |
| VDDC | supply | bit-cell supply, never gated |
| VSS | supply | ground |
| VSUB | supply | guard ring and substrate tap of the core |
| SUBA, SUBB | supply | substrate taps of the two halves of the latch pair, tied to VSS outside the aggressor testbench |
| CLK | input | the rising edge starts a cycle, the low phase precharges |
| A[5:0] | input | row address, rows 48 to 63 are drawn |
| COL[3:0] | input | one-hot column select, COL[0] is the critical column |
| WE, D | input | write enable and data (D = 1 is read back as Q = 1) |
| TM | input | test mode: wordlines and column precharge off, injector on |
| CODE[4:0] | input | injector level, CODE[4] = 1 pulls BLB, CODE[3:0] in 2.5 mV steps at 5 uA |
| PD | input | power-down |
| ITEST | analog | bottom of the tap string, where the tester sinks I_TEST |
| Q | output | read data, VDD domain, 0 in power-down |
| RDY | output | high from the first time VDDP is above 93% of VDD with the replica bitline precharged, until the next power-down |

A, COL, WE and D are latched while CLK is high. They must be valid from 0.4 ns before to 0.6 ns after the rising edge of CLK and may change at any other time. The pattern testbench drives them at exactly these limits.

## Testbench CPU time

Time of one run at tt. The first column was measured with the testbench alone, and the second is the wall time of the same run inside the full run above, with eight runs sharing the eight cores.

| Testbench | Simulated | Alone (s) | In the full run (s) | CI budget |
|---|---|---|---|---|
| pattern | 533 ns, 64 cycles | 185 | 176 (217 at ss) | 4 min a corner |
| access | 37 ns | 28 | 31 | 1 min a corner |
| wake | three wakes of about 20 ns | 45 | 31 | 1 min a corner |
| sleep | operating point and 2 us (ff) | 11 | 7 | 2 min |
| offset | nine sweep reads and one sequencer search, 420 ns | 104 | 90 to 112 a sample | 2 min a sample |
| aggressor | eight bisection transients | 315 | 141 | 5 min |
| power_block | power block alone, four transients | 9 | not in that run | |

Every testbench is inside its share. The offset testbench comes closest, and in an earlier full run, with other simulations on the machine, it took up to 182 s a sample. The full run, planted fault included, took 13 minutes on 8 cores, inside the 30 minute aim.

## Open items

The project also keeps two block testbenches that no row uses: `injector_block` (tap string and injector, settled levels and settling after a kick) and `body_step` (the body-effect prediction that the aggressor testbench also computes). They run by hand with a scratch configuration that lists `tap_string` and `injector`.

`signoff/pending` lists every row that is not met and every part that is not built: the real-number model, the sequencer's own bench and flow, the drawn and extracted core, three of the four planted faults, the crossing runs and the datasheet. The design notes in `doc/notes/` record each design failure met so far with its cause and fix, and `doc/design_review.rst` keeps the review's findings with the run that covers each.
