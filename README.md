# Vilsa read path

Vilsa is the read path of a power-gated SRAM scratchpad bank on SKY130 1.8 V devices, from the wordline driver to the latched data bit. It serves one critical column of 64 rows behind a 4:1 column mux, with 16 drawn 6T cells (rows 48 to 63) at the far end of the bitline and the other rows as junction and wire loads. Each row has one local wordline per column of the mux, so a read opens the eight cells of one column only. A replica bitline fires sense enable and ends the wordline, a PMOS header gates the periphery supply, and a tap-string injector with a successive-approximation sequencer lets a tester measure the sense amplifier's offset.

The column core (precharge, column mux, sense amplifier, tap strings and injector switches) is drawn in Magic, and every testbench of the read path simulates its extraction. The other blocks are schematics with estimated wire loads.

![Column core layout](doc/figures/column_core_layout.png)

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
                                                     tap strings + switches
 injector_decode (kit cells) ---SELECT_B, PULL_B---> (drawn, extracted)
                                                       | OUT OUTB
                                                       v
                                        output_latch -- QP --> power --> Q
```

A read works like this. The rising edge of CLK releases the precharge of the selected column and drives one timed line XA[k,c] through the column's wordline-enable gate, and a scaled copy of that path raises RSTART for the replica. When the replica bitline has fallen to its trip, the trip latch in `replica_timer` raises SAE and, in a read, pulls STOP_B low, which closes the column's wordline-enable gate and ends the wordline. In a write STOP_B and SAE stay low and the wordline stays on for the whole high phase. Q is not defined in a write cycle. The falling edge of CLK restores the precharge and clears the latch.

Each block is one SPICE subcircuit in `circuits/`. `control.spice` is typed out by `circuits/control.tcl` (32 timed lines and their gate loads) and is checked against it by `make test`. The other blocks are written by hand. The leaf blocks are listed in `signoff/readpath.toml`, and `column` and `readpath` are included by the testbenches.

The column core is drawn by `layout/column_core.tcl`, which places three block cells drawn by their own scripts (`layout/bitline_columns.tcl`, `layout/sense_amp.tcl` and `layout/tap_injector.tcl`) and wires them on met3 and met4. `signoff/core.toml` checks it with zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS in netgen and capacitance extraction, and holds its own sense-delay row on a testbench of the core alone. `signoff/readpath.toml` lists `column_core` as a leaf with its layout, so signoff extracts it in the same run and every readpath testbench simulates that netlist, and `circuits/column_core.spice` with its five blocks is the schematic that LVS compares with. The layout design note describes the drawing and what the extraction did to the read.

## Results

Figures on the extracted core, with the other blocks as schematics with estimated wire loads, from CI (`.ci/run` on a clean clone of revision 0df79e1 with an empty HOME, started 12:43 UTC on 2026-12-25, 1295 s, verdicts SIGNOFF PASS for the core and SIGNOFF OPEN for the read path). Earlier runs in the working checkout gave the same figures: `signoff run signoff/readpath.toml` at revision 7135af0 for every testbench but access, and the access testbench at each corner at revision 5b187bf, after its body-effect prediction was mended (design review, finding 38). The limits are the specification's, and "own row" marks a row of the project's configuration. Corners: tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 125 C, sf 1.62 V 125 C, fs 1.98 V -40 C. An empty cell means that the row or bench does not run at that corner.

| Figure | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| pattern.bits_ok (function, function_tt, own row inputs_at_window_limits at tt) | at least 32 | 32 | 32 | 32 | 32 | 32 |
| pattern.column_writes_ok (own row column_writes) | at least 10 | 10 | 10 | 10 | 10 | 10 |
| access.access_ns, slower Q edge | at most 4.0 ns (stretch 2.5) | 1.283 | 1.964 | 0.990 | 1.550 | 1.037 |
| access.access_fall_ns | printed | 1.262 | 1.964 | 0.976 | 1.531 | 1.021 |
| access.read_ok (own row access_reads) | at least 1 | 1 | 1 | 1 | 1 | 1 |
| access.offset_read_ok, reads against 40 mV (own row offset_read) | at least 1 | 1 | 1 | 1 | 1 | 1 |
| access.gmb_over_gm, latch half where regeneration starts | printed | 0.247 | 0.226 | 0.284 | 0.244 | 0.258 |
| access.sae_ns | printed | 0.794 | 1.255 | 0.596 | 0.930 | 0.662 |
| access.split_mv, data lines at SAE | printed | 121 | 133 | 102 | 107 | 129 |
| access.split_inner_mv, latch nodes at isolation off | printed | 41 | 30 | 44 | 33 | 48 |
| access.trip_to_wl_fall_ns | printed | 0.433 | 0.647 | 0.339 | 0.516 | 0.357 |
| access.energy_pj | at most 1.0 pJ at tt | 1.013 (open) | 0.793 | 1.555 | 0.848 | 1.211 |
| access.energy_change_pj, read that changes group and column | printed | 1.790 | 1.359 | 2.593 | 1.488 | 2.152 |
| access.energy_write_pj | printed | 1.109 | 0.779 | 2.076 | 0.902 | 1.446 |
| offset.offset_mv, sigma of 30 samples | at most 10 mV (stretch 6) | 5.67 | | | | |
| offset.seq_error_mv, worst of 30 samples | at most 3 mV | 1.375 | | | | |
| offset.droop_mv_1 to _5, all strobes of 30 samples | printed | 1.81 to 3.00 | | | | |
| offset.droop_error_mv_1 to _5, largest magnitude | printed | 0.148 | | | | |
| wake.wake_ns | at most 15 ns | 3.74 | 6.36 | 4.09 | 4.83 | 2.89 |
| wake.vddp_at_clk_pct (own row wake_vddp_at_clk) | at least 90% | 99.3 | 98.8 | 98.7 | 99.5 | 99.2 |
| wake.bitline_at_clk_pct | printed | 86.4 | 88.1 | 95.1 | 90.2 | 85.0 |
| wake.rdy_drops (own row rdy_held) | at most 0 | 0 | 0 | 0 | 0 | 0 |
| sleep.ipd_ua | at most 2 uA at ff | | | 0.0215 | | |
| power_block.trip_pct (own row detector_trip) | at least 90% | 92.96 | 93.01 | 93.33 | 93.19 | 92.89 |
| power_block.vddp_at_rdy_pct (own row detector_parked_wake) | at least 90% | 98.5 | 98.2 | 97.2 | 98.2 | 98.8 |
| power_block.rdy_drops (own row power_rdy_held) | at most 0 | 0 | 0 | 0 | 0 | 0 |
| mode_change.cells_kept (own row mode_change_cells) | at least 18 | 18 | 18 | | | |
| mode_change.pd_outputs_low (own row mode_change_isolation) | at least 3 | 3 | 3 | | | |
| mode_change.reads_after_ok (own row mode_change_reads) | at least 4 | 4 | 0 (open) | | | |
| mode_change.events_in_window (own row mode_change_events) | at least 4 | 4 | 4 | | | |
| aggressor.shift_guarded_mv, edge 150 ps before, at and after SAE | at most 5 mV at tt | 0.0014 | | | | |
| aggressor.shift_unguarded_mv, edge at SAE | printed | 0 | | | | |
| aggressor.known_step_ratio (own row aggressor_known_step) | 0.8 to 1.2 | 1.082 | | | | |
| aggressor.bisection_in_range (own row aggressor_in_range) | at least 1 | 1 | | | | |
| core_sense.sense_delay_ns, core alone (own row core_sense_delay, `signoff/core.toml`) | at most 0.5 ns | 0.296 | 0.421 | 0.245 | 0.376 | 0.226 |
| model.access_error_pct | at most 10% | not built | | | | |
| sequencer and flow rows | | not built | | | | |

The drawn core passes `signoff run signoff/core.toml` in the same CI run (SIGNOFF PASS): zero DRC errors in both decks, LVS match, extraction, its own rows at every corner, the committed substrate network equal to the one typed out from the drawing, and its planted layout fault caught by LVS.

Two rows stand open in `signoff/pending`. The read energy is 1.013 pJ at tt, because the drawn sense amplifier's wiring takes about 76 fJ a read (energy design note, with the three attempts so far). At ss the first read after a power-down raised mid-read, and the read after test mode left 0.6 ns before CLK, came back wrong in all four cases: the latch node that the last decision pulled low is recharged through the data line from the bitline, and with its drawn capacitance the bitlines still differ by about 44 mV at the next CLK edge (layout design note). Every other row is met. The aggressor's shifts are all below the bisection's last step of 0.016 mV (aggressor design note). Its four rows come from `signoff sim signoff/readpath.toml aggressor --samples 0` at 14:37 UTC in the working checkout, after its baselines lost the logic's ground bounce (design review, finding 41); the run above had 0.0027 mV and 1.083. The offset sigma rose from 4.73 mV on the schematic to 5.67 mV on the extracted core, still inside the 6 mV stretch row.

The crossings of the supply, temperature and passive corners (`make crossings`) were last run on the schematic, and their figures stand in the crossings design note with that run.

The read energy splits by supply group as follows on the extracted core (`make energy` at tt at 12:37 UTC on revision cad4bbc with the access testbench's fix uncommitted). The energy design note compares the groups with the schematic, the first cut and the plan's budget.

| Group | Energy (pJ) |
|---|---|
| bitline restore of column 0, with the data lines and latch nodes behind it | 0.219 |
| wordline enable, timed lines and their gate loads | 0.158 |
| replica: start, wordline, bitline, detector, SAE and STOP_B | 0.370 |
| wordline drivers and wordline rows | 0.092 |
| mux, sense amplifier, injector | 0.088 |
| decode, precharge drivers, write and select | 0.053 |
| output latch and power block | 0.035 |
| input latches (no input changes in this cycle) | 0.000 |
| Total | 1.013 |

## Commands

`signoff` is a tool the project needs (it must be on the PATH). Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Install any missing Debian package (Tcl, patch, Icarus Verilog, Verilator, Yosys, ngspice, Magic), build the sequencer and check that ngspice can run it through d_cosim, in under a second when nothing is missing:

    make tools

The check finds ngspice's Icarus shim (`ivlng.so`) beside its code models, looks for the `libvvp.so` that the shim loads, and runs the sequencer in `tests/cases/sequencer_cosim_load.sp` for 14 TCK periods, expecting TM at 65 ns and CLK at 115 ns. The distribution's iverilog package does not ship `libvvp.so` (Icarus must be built with `--enable-libvvp`), so on a fresh machine the check can fail after every package is installed. It then names what is missing.

Draw the column core into `build/layout/column_core.gds`, with a flattened copy and the substrate network typed out from it (`build/layout/substrate_network.spice`), in a few seconds. `make test` and the other targets below do this first.

    make layout

The committed `benches/substrate_network.spice` must equal the one just typed out (signoff checks this in `signoff/core.toml`). After a change to the drawing, renew it with `make substrate`, and the layout plot in `doc/figures/` with `make layout-plot` (KLayout's Python module, `$PYTHON_EXE`).

Run the project's tests, in about 10 seconds:

    make test

They cover the generated netlists against their generators, the substrate network script on a small drawn quad with known answers (its C0, its logic taps, its sheet resistors, the side-by-side assignment, and a region with no label, which must be refused), the pattern deck's input windows and checks, and the sequencer's build and lint. The access testbench's read checks (`benches/access_reads.inc`) run in plain ngspice on synthetic CLK and Q waveforms in `tests/cases/`, with a rise slower than the fall, a fall slower than the rise, a Q that never rises, one that never falls and one that is high before the first read. The same cases are run on a copy of the include with the planted bug `tests/faults/swapped_read_samples.patch` applied, and must then fail. The power block testbench runs at tt through `signoff sim` (about 8 seconds), and its figures are compared with answers known from the design, such as the detector's trip at 13/14 of VDD and no fall of RDY during a read.

Run every testbench of the read path at the typical corner, in about 13 to 15 minutes:

    make tt

Each testbench is reported as it starts and ends, with its wall time and its rows, and the last line counts the rows met, missed, with no limit (printed only) and not measured. Every figure that the testbenches print and every row line go to `build/tt_summary.txt`, signoff's output to `build/tt_log.txt`, and each run folder to `build/tt/`. A missed row is only reported, but a testbench that gives no figure or a row that is not measured makes `make tt` fail.

Split the read energy of the access testbench by supply group into `build/energy/groups.txt`, in about 2 minutes:

    make energy

Run the shortest testbenches once at the crossings of the supply, temperature and passive corners (`crossings/crossings.toml`, outside CI), three at a time, with every figure in `build/crossings/summary.txt`, in about 12 minutes:

    make crossings

Sweep the aggressor edge over five positions from 200 ps before to 200 ps after SAE, both polarities, on the guarded, unguarded and side-by-side networks (`sweeps/aggressor.toml`, outside CI), into `build/aggressor_sweep.txt`, in about 17 minutes on one core:

    make aggressor-sweep

Each of these runs `make tools` first. CI (`.ci/run`) runs `make test` and then `signoff run` on every configuration in `signoff/`: `signoff/readpath.toml` for the read path and `signoff/core.toml` for the drawn core.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | periphery supply, 1.62 to 1.98 V, through the header to VDDP |
| VDDC | supply | bit-cell supply, never gated |
| VSS | supply | ground |
| VSUB | supply | guard ring and substrate tap of the core |
| SUBA, SUBB | supply | substrate taps of the two halves of the latch pair, tied to VSS outside the aggressor testbench |
| CLK | input | the rising edge starts a cycle, the low phase precharges and must last at least 4 ns before every read; about 85 fF of gate by a hand count, most of it in the input latches and the column gates |
| A[5:0] | input | row address, rows 48 to 63 are drawn |
| COL[3:0] | input | one-hot column select, COL[0] is the critical column |
| WE, D | input | write enable and data (D = 1 is read back as Q = 1) |
| TM | input | test mode: wordlines and column precharge off, injector on |
| CODE[4:0] | input | injector level, CODE[4] = 1 pulls BLB, CODE[3:0] in 2.5 mV steps at 5 uA at tt |
| PD | input | power-down |
| ITEST | analog | bottom of the tap string, where the tester sinks I_TEST; left open outside test mode, since tied to VSS the string draws current from VDDP whenever the macro is awake |
| Q | output | read data, VDD domain, not defined in a write cycle, 0 in power-down |
| RDY | output | high from the first time VDDP is above 93% of VDD with the replica bitline precharged, until the next power-down; RDY does not wait for the CLK low phase |

The injector's step follows the res_high_po sheet resistance over process and temperature, so the tester sets I_TEST for 40 mV across the string's 16 segments, found from two currents forced at ITEST.

A, COL, WE and D are latched while CLK is high. They must be valid from 0.6 ns before to 0.6 ns after the rising edge of CLK and may change at any other time. The pattern testbench drives them at exactly these limits.

## Testbench CPU time

Wall time of one run inside CI (`.ci/run` on a clean clone of revision 0df79e1 with an empty HOME, started 12:43 UTC on 2026-12-25), with eight runs sharing the eight cores.

| Testbench | Simulated | In that run (s) | CI budget |
|---|---|---|---|
| pattern | 613 ns, 74 cycles | 270 to 353 a corner | 4 min a corner |
| access | 76 ns, 7 cycles and an operating point | 75 to 99 a corner | 1 min a corner |
| wake | three wakes of about 24 ns | 39 to 45 a corner | 1 min a corner |
| sleep | operating point and 2 us (ff) | 10 | 2 min |
| offset | nine sweep reads and one sequencer search, 420 ns | 120 to 167 a sample | 2 min a sample |
| aggressor | 12 bisections of nine reads and two quiet reads, core alone on the substrate mesh | 227 | 5 min |
| power_block | power block alone, four transients | 8 to 9 a corner | |
| mode_change | one 84 ns transient, three power-downs and a test-mode strobe | 101 to 104 a corner (tt, ss) | 2 min a corner |
| core_sense (`signoff/core.toml`) | two 4 ns transients, core alone | about 5 a corner | |

The extracted core makes every testbench of the read path slower than on the schematic. Three testbenches are over their share: the pattern testbench by up to 47%, the access testbench by up to 65% and the slowest offset samples by up to 39%. The whole of CI took 1295 s (spec checks 1041 s, planted circuit fault 228 s, the drawn core's configuration under a minute), inside the 30 minute aim. The same run gave every figure of the results table above.

## Open items

The project also keeps two block testbenches that no row uses: `injector_block` (tap strings, decode and switches, settled levels and settling after a kick) and `body_step` (the body effect of one latch NMOS half at 20 uA; the aggressor and access testbenches take it where regeneration starts instead). They run by hand with a scratch configuration that lists `tap_string`, `injector` and `injector_decode`.

Q is not defined in a write cycle. The sense amplifier is enabled in reads only, but at ff the written data line pulls one latch node below its output inverter's trip and Q follows the written bit. Every read needs CLK low for at least 4 ns before its rising edge, the value every testbench uses, and the first read after RDY is no exception. A read clocked on RDY after a power-down released while CLK was high gets a shorter low phase and returns wrong data at every corner. The shortest low phase and the time from the fall of TM to CLK are not measured yet, and the datasheet will state the minima.

`signoff/pending` lists every row that is not met and every part that is not built: the read energy and the mode-change reads at ss on the extracted core, the real-number model, the sequencer's own bench and flow, two of the four planted faults and the datasheet. The design notes in `doc/notes/` record each design failure met so far with its cause and fix, and `doc/design_review.rst` keeps the review's findings with the run that covers each.
