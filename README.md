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

RESULTS_TABLE

Read energy by supply group, from a scratch copy of the access testbench at tt that fed each group from its own supply (the groups add up to the access figure within 0.1 pJ):

| Group | Energy (pJ) |
|---|---|
| control (12 input latches 0.15) | 0.54 |
| wordline drivers and rows | 0.19 |
| column core (four bitline pairs, mux, sense amplifier) | 0.65 |
| replica timer | 0.28 |
| output latch, write driver, power block | 0.04 |

## Commands

`signoff` is a tool the project needs (it must be on the PATH). Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run every testbench of the read path at the typical corner, with a summary in `build/tt_summary.txt`:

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
| RDY | output | high from the first time VDDP is within 7% of VDD with the replica bitline precharged, until the next power-down |

A, COL, WE and D are latched while CLK is high. They must be valid from 0.4 ns before to 0.6 ns after the rising edge of CLK and may change at any other time. The pattern testbench drives them at exactly these limits.

## Testbench CPU time

CPU time of one run at tt, measured on this machine with one thread.

| Testbench | Simulated | CPU time |
|---|---|---|
| pattern | 533 ns, 64 cycles | 185 s |
| access | 37 ns | 28 s |
| wake | three wakes of about 20 ns | 45 s |
| sleep | operating point and 2 us | 11 s |
| offset | nine sweep reads and one sequencer search, 420 ns | 104 to 155 s a sample |
| aggressor | seven bisections | 315 s |

The plan's CI budget gives the offset testbench 2 minutes a sample and the aggressor testbench 5 minutes. Under load the offset testbench reaches 155 s, 35 s over its share, and the aggressor testbench is 15 s over.

## Open items

`signoff/pending` lists every row that is not met and every part that is not built: the real-number model, the sequencer's own bench and flow, the drawn and extracted core, three of the four planted faults, the crossing runs and the datasheet. The design notes in `doc/notes/` record each design failure met so far with its cause and fix, and `doc/design_review.rst` keeps the review's findings with the run that covers each.
