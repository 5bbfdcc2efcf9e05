# Vilsa read path

Vilsa is the read path of a power-gated SRAM scratchpad bank on SKY130 1.8 V devices, from the wordline driver to the latched data bit. It serves one critical column of 64 rows behind a 4:1 column mux, with 16 drawn 6T cells (rows 48 to 63) at the far end of the bitline and the other rows as junction and wire loads. Each row has one local wordline per column of the mux, so a read opens the eight cells of one column only. A replica bitline fires sense enable and ends the wordline, a PMOS header gates the periphery supply, and a tap-string injector with a successive-approximation sequencer lets a tester measure the sense amplifier's offset.

Every block is a schematic with estimated wire loads. No block is drawn yet.

## Block diagram

```
 CLK A[5:0] COL[3:0] WE D TM CODE[4:0]                 PD
  |      |      |    |  |  |     |                       |
  v      v      v    v  v  v     |                       v
 control: 12 single-phase input latches, row decode, power (VDD): hvt header,
 column-gated wordline enable (one a column),        3.2 pF VDDP decoupling,
 timed lines XA[k,c], group lines XB, column         VDDP-good comparator, RDY
 precharge and select, per-column write, replica     latch, wordline clamp drive,
 start (kit cells and own gates)                      AND isolation of Q and RDY
  | XA[k,0] XA[7,1..3] XB[7:6]   ^ STOP_B             | FLAG_EN
  v                              |                    v
 wordline_driver + wordline_rows, one a local      replica_timer: replica
 wordline, built for WL[48..63,0] and WL[63,1..3]   wordline and bitline, latched
  |                                                 trip detector, STOP_B and
  v                                                 SAE in reads, precharged flag
 column 0: bitcell x16 + bitline_rows (48) + write_driver   |
 columns 1 to 3: bitline_rows (63), one bitcell on row 63   |  SAE
 and a write_driver each                                    v
  |                                                  column_core: precharge x4,
  +------------------------------------------------> column_mux x4, sense_amp,
                                                     tap strings + injector
                                                       | OUT OUTB
                                                       v
                                        output_latch -- QP --> power --> Q
```

A read works like this. The rising edge of CLK releases the precharge of the selected column and drives one timed line XA[k,c] through the column's wordline-enable gate, and a scaled copy of that path raises RSTART for the replica. When the replica bitline has fallen to its trip, the trip latch in `replica_timer` raises SAE and, in a read, pulls STOP_B low, which closes the column's wordline-enable gate and ends the wordline. In a write STOP_B and SAE stay low and the wordline stays on for the whole high phase. Q is not defined in a write cycle. The falling edge of CLK restores the precharge and clears the latch.

Each block is one SPICE subcircuit in `circuits/`. `control.spice` is typed out by `circuits/control.tcl` (32 timed lines and their gate loads) and is checked against it by `make test`. The other blocks are written by hand. The leaf blocks are listed in `signoff/readpath.toml`, and `column`, `column_core` and `readpath` are included by the testbenches.

## Results

Figures on the schematic with estimated wire loads, from the CI run named below. The limits are the specification's. Corners: tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 125 C, sf 1.62 V 125 C, fs 1.98 V -40 C.

| Figure | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| pattern.bits_ok (function, function_tt) | at least 32 | 32 | 32 | 32 | 32 | 32 |
| pattern.column_writes_ok (own row column_writes) | at least 10 | 10 | 10 | 10 | 10 | 10 |
| access.access_ns, slower Q edge | at most 4.0 ns (stretch 2.5) | 1.146 | 1.754 | 0.883 | 1.377 | 0.935 |
| access.access_fall_ns | printed | 1.126 | 1.712 | 0.869 | 1.355 | 0.918 |
| access.read_ok (own row access_reads) | at least 1 | 1 | 1 | 1 | 1 | 1 |
| access.offset_read_ok, reads against 40 mV (own row offset_read) | at least 1 | 1 | 1 | 1 | 1 | 1 |
| access.sae_ns | printed | 0.766 | 1.205 | 0.576 | 0.896 | 0.640 |
| access.split_mv, data lines at SAE | printed | 123 | 135 | 105 | 107 | 133 |
| access.split_inner_mv, latch nodes at isolation off | printed | 49 | 48 | 48 | 40 | 62 |
| access.trip_to_wl_fall_ns | printed | 0.432 | 0.647 | 0.338 | 0.515 | 0.357 |
| access.energy_pj | at most 1.0 pJ at tt | 0.930 | 0.730 | 1.432 | 0.778 | 1.113 |
| access.energy_change_pj, read that changes group and column | printed | 1.700 | 1.295 | 2.463 | 1.413 | 2.043 |
| access.energy_write_pj | printed | 1.109 | 0.861 | 1.653 | 0.907 | 1.355 |
| offset.offset_mv, sigma of 30 samples at tt | at most 10 mV (stretch 6) | 4.77 | | | | |
| offset.seq_error_mv, worst of 30 samples at tt | at most 3 mV | 1.375 | | | | |
| wake.wake_ns | at most 15 ns | 3.42 | 5.68 | 3.89 | 4.44 | 2.66 |
| wake.vddp_at_clk_pct (own row) | at least 90% | 99.2 | 99.0 | 98.8 | 99.5 | 99.2 |
| sleep.ipd_ua at ff | at most 2 uA | | | 0.0216 | | |
| aggressor.shift_guarded_mv at tt | at most 5 mV | 0 (one bisection step) | | | | |
| aggressor.shift_unguarded_mv at tt | printed | 0 (one bisection step) | | | | |
| model.access_error_pct | at most 10% | not built | | | | |
| sequencer and flow rows | | not built | | | | |

The run is `.ci/run` in a clean clone of revision bb43164 at 05:24 UTC on 2026-12-25, with an empty HOME. Every row of the specification that has a testbench is met at every corner it runs at. The aggressor figures are one bisection step of a bench whose substrate network cannot show the aggressor, as the review of the first cut found, and they are to be rebuilt on the drawn core.

The read energy splits by supply group as follows (`make energy` at tt on revision bb43164, clean tree). The energy design note compares it with the first cut and the plan's budget.

| Group | Energy (pJ) |
|---|---|
| bitline restore of column 0 | 0.183 |
| wordline enable, timed lines and their gate loads | 0.158 |
| replica: start, wordline, bitline, detector, SAE and STOP_B | 0.349 |
| wordline drivers and wordline rows | 0.092 |
| mux, sense amplifier, injector | 0.067 |
| decode, precharge drivers, write and select | 0.046 |
| output latch and power block | 0.036 |
| input latches (no input changes in this cycle) | 0.000 |
| Total | 0.930 |

## Commands

`signoff` is a tool the project needs (it must be on the PATH). Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Install any missing Debian package (Tcl, patch, Icarus Verilog, Verilator, Yosys, ngspice), build the sequencer and check that ngspice can run it through d_cosim, in under a second when nothing is missing:

    make tools

The check finds ngspice's Icarus shim (`ivlng.so`) beside its code models, looks for the `libvvp.so` that the shim loads, and runs the sequencer in `tests/cases/sequencer_cosim_load.sp` for 14 TCK periods, expecting TM at 65 ns and CLK at 115 ns. The distribution's iverilog package does not ship `libvvp.so` (Icarus must be built with `--enable-libvvp`), so on a fresh machine the check can fail after every package is installed. It then names what is missing.

Run the project's tests, in about 10 seconds:

    make test

They cover the generated netlists against their generators, the pattern deck's input windows and checks, and the sequencer's build and lint. The access testbench's read checks (`benches/access_reads.inc`) run in plain ngspice on synthetic CLK and Q waveforms in `tests/cases/`, with a rise slower than the fall, a fall slower than the rise, a Q that never rises, one that never falls and one that is high before the first read. The same cases are run on a copy of the include with the planted bug `tests/faults/swapped_read_samples.patch` applied, and must then fail. The power block testbench runs at tt through `signoff sim` (about 8 seconds), and its figures are compared with answers known from the design, such as the detector's trip at 13/14 of VDD and no fall of RDY during a read.

Run every testbench of the read path at the typical corner, in 11 to 13 minutes:

    make tt

Each testbench is reported as it starts and ends, with its wall time and its rows, and the last line counts the rows met, missed, with no limit (printed only) and not measured. Every figure that the testbenches print and every row line go to `build/tt_summary.txt`, signoff's output to `build/tt_log.txt`, and each run folder to `build/tt/`. A missed row is only reported, but a testbench that gives no figure or a row that is not measured makes `make tt` fail.

Split the read energy of the access testbench by supply group into `build/energy/groups.txt`, in about 2 minutes:

    make energy

Each of these runs `make tools` first. CI (`.ci/run`) runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | periphery supply, 1.62 to 1.98 V, through the header to VDDP |
| VDDC | supply | bit-cell supply, never gated |
| VSS | supply | ground |
| VSUB | supply | guard ring and substrate tap of the core |
| SUBA, SUBB | supply | substrate taps of the two halves of the latch pair, tied to VSS outside the aggressor testbench |
| CLK | input | the rising edge starts a cycle, the low phase precharges (about 85 fF of gate by a hand count, most of it in the input latches and the column gates) |
| A[5:0] | input | row address, rows 48 to 63 are drawn |
| COL[3:0] | input | one-hot column select, COL[0] is the critical column |
| WE, D | input | write enable and data (D = 1 is read back as Q = 1) |
| TM | input | test mode: wordlines and column precharge off, injector on |
| CODE[4:0] | input | injector level, CODE[4] = 1 pulls BLB, CODE[3:0] in 2.5 mV steps at 5 uA |
| PD | input | power-down |
| ITEST | analog | bottom of the tap string, where the tester sinks I_TEST |
| Q | output | read data, VDD domain, not defined in a write cycle, 0 in power-down |
| RDY | output | high from the first time VDDP is above 93% of VDD with the replica bitline precharged, until the next power-down |

A, COL, WE and D are latched while CLK is high. They must be valid from 0.6 ns before to 0.6 ns after the rising edge of CLK and may change at any other time. The pattern testbench drives them at exactly these limits.

## Testbench CPU time

Wall time of one run inside the CI run above, with eight runs sharing the eight cores (and, for about two minutes of it, one more simulation on the machine).

| Testbench | Simulated | In the CI run (s) | CI budget |
|---|---|---|---|
| pattern | 613 ns, 74 cycles | 307 to 420 a corner | 4 min a corner |
| access | 76 ns, 7 cycles and the body-effect servo | 105 to 158 a corner | 1 min a corner |
| wake | three wakes of about 24 ns | 42 to 64 a corner | 1 min a corner |
| sleep | operating point and 2 us (ff) | 12 | 2 min |
| offset | nine sweep reads and one sequencer search, 420 ns | 114 to 167 a sample | 2 min a sample |
| aggressor | eight bisection transients | 310 | 5 min |
| power_block | power block alone, four transients | 9 to 10 a corner | |

Three testbenches are over their share. The pattern testbench, which now also writes with column 1 selected between the passes, takes up to 75% more. The access testbench, which times both Q edges, reads against the applied offset and measures the change and write cycles, takes up to 2.6 times its minute. The slowest offset samples take up to 40% more. The whole CI run took 24 minutes on 8 cores (spec rows 1178 s, planted fault 250 s), inside the 30 minute aim.

## Open items

The project also keeps two block testbenches that no row uses: `injector_block` (tap string and injector, settled levels and settling after a kick) and `body_step` (the body-effect prediction that the aggressor and access testbenches also compute). They run by hand with a scratch configuration that lists `tap_string` and `injector`.

`signoff/pending` lists every row that is not met and every part that is not built: the real-number model, the sequencer's own bench and flow, the drawn and extracted core, three of the four planted faults, the crossing runs and the datasheet. The design notes in `doc/notes/` record each design failure met so far with its cause and fix, and `doc/design_review.rst` keeps the review's findings with the run that covers each.
