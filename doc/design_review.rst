Design review
=============

The plan of the read path was reviewed by reading and hand calculation against the specification before design work started, and a second reading of the plan added four cases. Each row gives the failing case, how serious it was, what the design does about it and which test or run shows that the fix holds. Rows marked pending are in ``signoff/pending`` until the part that covers them is built.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Test mode held the replica precharge off and its start low, so SAE fired once and every later strobe reused the first answer (a +4 mV sample read as 38.75 mV with the range flag).
     - blocks sequencer agreement
     - The replica timer has its own RPRE_B and RSTART, both following CLK in every mode. Test mode gates only the column precharge and the timed predecode. The sequencer starts with one normal low phase.
     - offset bench (SAE count per search), row sequencer_agreement
   * - 2
     - NOR isolation inverted Q and RDY, and RDY rose while VDDP was near 0 V, so the first cycle ran on an unpowered periphery.
     - blocks wake and function
     - AND-type isolation on VDD (NAND with PD_B in the NMOS stack, then an inverter). RDY waits for the VDDP-good detector and RBLOK.
     - wake bench (VDDP at the CLK edge), pattern bench, sleep bench
   * - 3
     - The SR latch holds the last value, so a read of that value proves nothing, and after wake it powers up either way.
     - false access and wake figures
     - The access bench reads row 62 then row 63, which hold opposite values. Each wake is timed to its own sense decision plus the latch-to-Q delay of a later toggling read.
     - access and wake benches
   * - 4
     - Read energy was priced low (control nets, latch node, full replica swing, load columns never read, timing line on 64 drivers).
     - risks energy
     - Energy is budgeted net by net, each load column has a real cell on row 63, the replica bitline is quarter height and turns its own wordline off, the timing enters through 8 NAND inputs a line. The first cut still read 1.59 pJ at tt, and the local wordlines of finding 17 bring it to 0.93 pJ.
     - access bench (energy by supply), row energy
   * - 5
     - The wordline had no load for the other 31 cells of the row.
     - false access and energy figures
     - ``wordline_rows`` puts 62 access gates in four RC sections ahead of the critical cell, and ``bitline_rows`` puts the undrawn rows between the sense amplifier and the drawn cells.
     - access bench
   * - 6
     - One bulk port for all latch NMOS let no substrate signal reach the pair differentially, so the aggressor row passed by construction.
     - false pass of aggressor_shift
     - The two halves of the matched pair have their own body ports SUBA and SUBB, and the network reaches each through its own lateral path. A known 20 mV step between them must move the offset by the body-effect prediction at the start of regeneration, within 20%.
     - aggressor bench (known_step_ratio, 1.08 at tt on the extracted core)
   * - 7
     - A second wake in one transient starts from a VDDP that has not fallen, when cold.
     - risks wake
     - Each wake is its own transient in one deck, from the power-down state.
     - wake bench
   * - 8
     - The tap string's resistor bodies extract onto VSUB while the plan tied them to VSS.
     - blocks LVS of the core
     - ``tap_string`` has a body port SUB, tied to VSUB in the core.
     - LVS of the drawn core (``signoff/core.toml``)
   * - 9
     - At 125 C the access leakage flows through the selected string path and moves the pulled bitline by millivolts.
     - minor
     - No row runs test mode hot. The crossing runs measured the offset bench at ff, sf and three hot crossings, with every cell storing 0 and then 1. The column leaks about 10 nA at ff, 1.98 V, 125 C, the swept offset moved by less than one 0.125 mV step, and the sequencer's error stayed at 1.375 mV or less (crossings design note).
     - ``make crossings``, recorded in the crossings design note
   * - 10
     - The res_high_po step moves -15% to +14% over the resistor corners, and the contact head has no temperature coefficient.
     - minor
     - The tester calibrates I_TEST from two forced currents at ITEST.
     - datasheet (pending)
   * - 11
     - Mismatch rows read as running at every corner, where a fixed I_TEST is wrong.
     - not a fault
     - Rows with samples run at the typical corner only.
     - none needed
   * - 12
     - The offset bench's CPU time was underestimated.
     - risks the CI time aim
     - Undrawn rows are summed into one device a section, the sweep stops at 0.25 mV, and each bench's CPU time is kept in the README.
     - README table of bench CPU times
   * - 13
     - After the latch kickback the bitline settles back through up to 10 kohm in test mode.
     - risks sequencer agreement
     - The test clock has a 50 ns low phase, and the offset bench prints the settling residual at each strobe. The string and switch path measures 9.4 kohm and settles a 0.52 V kick to 0.1 mV in 14.3 ns at tt (16.5 ns at ss). With the reference string, a kick on the reference bitline settles through the same resistance.
     - offset bench, injector block bench
   * - 14
     - A header sized to carry the wordline edge alone leaks 2.2 uA at ff, 125 C.
     - risks sleep current
     - The header is 100 um of hvt PMOS with 3.2 pF of MIM decoupling. The kit's hvt device leaks about 0.1 nA/um there, far below the 22 nA/um the plan assumed, so the wider header costs little and reaches 90% of VDD in 1.9 ns at ss.
     - sleep bench at ff, wake bench at ss, power block bench
   * - 15
     - The detector inverter biased at a parked VDDP draws current into VDD in power-down.
     - risks sleep current
     - The detector is a comparator whose dividers, tail and pull-up are switched off by PD_B and again once RDY is latched.
     - sleep bench at ff, power block bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Inputs launched from the CLK edge reach the static decode and the write gate during the high phase, so a read turns into a write or a second row opens.
     - blocks function
     - A, COL, WE and D are held in latches that are transparent while CLK is low and close at the rising edge. The pins need 0.4 ns of setup and 0.6 ns of hold around that edge, and may change at any other time.
     - pattern bench, whose inputs carry the cycle's value only inside that window and the opposite row, column, WE and D outside it (rows function_tt, function and inputs_at_window_limits)
   * - 2
     - The readpath rows are judged on a schematic core with estimated wire loads, not on the extracted one, so routing capacitance and its imbalance never reach them.
     - false pass of the main rows once the core is drawn
     - ``signoff/readpath.toml`` lists ``column_core`` as a leaf with its layout, so signoff extracts the core in the same run and every readpath testbench simulates that netlist. A run without the layout fails.
     - every readpath row (figures in the README marked as on the extracted core)
   * - 3
     - A VDD-powered inverter cannot trip at 90% of VDD, so from a parked VDDP RDY rose at about 68%.
     - blocks wake
     - The detector compares VDDP with 13/14 of VDD and trips at 92.9% to 93.3% over the corners. The wake bench includes a wake from VDDP, bitlines and replica bitline parked at 1.1 V.
     - power block bench (rows detector_trip and detector_parked_wake), wake bench (row wake_vddp_at_clk)
   * - 4
     - RDY followed the replica bitline and fell during every read.
     - breaks a controller that gates CLK with RDY
     - RDY comes from a VDD-powered latch that is set once VDDP is good and RBLOK is high, and is cleared only by PD.
     - power block bench (row power_rdy_held), wake bench (row rdy_held)

Review of the first cut
-----------------------

The first cut on transistors was read as a design review (netlists, benches, and waveforms of the access bench at tt, ss, sf and fs), with the read energy split by giving each group of blocks its own supply in a copy of the access bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - Access was timed on the falling Q only. The SR latch started at 1, so the row-62 read never moved Q, and started at 0 a rising Q took 2.40 ns at ss against the printed 2.12 ns. Q had no load.
     - false access figure
     - The access bench starts the latch opposite to the first read, times both Q edges and reports the slower, and gives no figure for a wrong read. Q drives 20 um of wire and a dfxtp_1 D input in every bench. The SR latch's set and reset paths are balanced.
     - access bench (access_rise_ns, access_fall_ns), own row read_ok
   * - 17
     - Read energy was 1.69 pJ. All four columns of the row were opened, the wordline fell 0.48 ns after SAE, and the clocked overhead of control and the replica was about 1.1 pJ.
     - blocks energy
     - Local wordlines a column, so a read opens 8 cells of one column. The stop leaves the replica timer one gate after the trip and passes one gate in control. Single-phase input latches, precharge released only in the selected column, replica bitline stopped by its latch, precharged flag enabled only until RDY is latched.
     - access bench (energy_pj, energy_change_pj, energy_write_pj), ``make energy`` and the energy design note
   * - 18
     - The aggressor bench could not show anything. The lateral resistances to the two finger groups differed by under 1%, the halves were tied by 272 ohm, and the printed 0 and 0.25 mV were one bisection step.
     - false pass of aggressor_shift
     - ``layout/substrate_network.tcl`` types the network out from the drawn core as a mesh of the p-well sheet and a bulk slab, 2 um cells at the pair growing to 25 um, with a 100 um logic block 20 um away, a quarter of its gates switching and its ground bouncing 50 mV. Each bisection starts from the baseline's offset and ends on a 0.016 mV step, and the printed substrate peaks come from runs with the latch quiet.
     - aggressor bench at 14:37 UTC in the working checkout, after finding 41 (0.0014 mV guarded, 0 mV unguarded, known step 1.08 of its prediction), and ``make aggressor-sweep`` from 11:47 UTC on the layout of revision 24ec218, run before finding 41 (aggressor design note)
   * - 19
     - A write to row 63 of column 1 overwrote row 63 of column 0, because WRITE had no column term and the only write driver sat on column 0.
     - blocks function (data loss)
     - A write driver a column, each enabled by WRITE and its latched COL bit, and a write opens only the written column's local wordline.
     - pattern bench (writes with COL1 selected between each write pass and read pass, own row column_writes)
   * - 20
     - ``make test`` simulated nothing. With the access bench's read sample times swapped it passed, and the access row was met while ``read_ok`` was 0.
     - hides faults
     - The access bench's read checks sit in their own include, which ``make test`` runs on a synthetic Q with known edges in both orders, and a planted swap of the two sample times must make that test fail. ``make test`` also simulates the power block and holds its figures to known answers, ``read_ok`` has its own row, and ``make tt`` counts the rows met and missed.
     - ``make test``, row access_reads
   * - 21
     - The sequencer's search read about 7% large. In test mode both bitlines dipped 4 to 5 mV between CLK and SAE, and the pulled one, behind up to 7.5 kohm of string, recovered more slowly than the reference behind tap 0. The agreement row held only up to about 25 mV of offset (worst of 30 samples 2.38 mV).
     - risks sequencer agreement
     - The dip is VDDP's own bounce at the CLK edge, which reaches both bitlines through the string and through the PMOS junctions in the VDDP well. The reference bitline now takes the same tap of a second string that carries no current, so both bitlines sit behind the same resistance and the same switch load and the disturbance reaches them alike. The offset bench prints the dip and the change of the differential at each strobe.
     - offset bench (droop_mv_k, droop_error_mv_k), row sequencer_agreement
   * - 22
     - The offset co-simulation needs ngspice's Icarus shim with libvvp, which the distribution's iverilog package does not ship, while the tools step installed packages by command name only.
     - risks CI on a fresh machine
     - ``make tools`` runs a short co-simulation of the compiled sequencer through the shim and names what is missing when it cannot.
     - ``make tools`` in ``.ci/run``

Review of the plan's revision
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 23
     - A replica bitline falling at about 14 V/ns overshoots its trip by about 1 V, and one parked near the trip leaves the detector's first stage half on for the rest of the high phase.
     - risks energy
     - The detector is latched and cleared by RSTART low. One read stack on a short replica bitline falls at about 6 V/ns, the latch turns the replica cells' pull-downs off one gate after the trip, and the detector's pull-down is cut once the latch has set.
     - access bench energy, ``make energy``
   * - 24
     - A stop line a row group with all four columns open put the read at 1.1 to 1.2 pJ.
     - blocks energy
     - Local wordlines a column, and the stop enters through the column's wordline-enable gate.
     - access bench energy
   * - 25
     - The split was to be measured on the data lines, while the latch decides on its inner nodes behind the isolation PMOS.
     - risks function at ss
     - The access bench prints the split on the inner nodes when the isolation turns off, and reads against an applied six-sigma offset through SUBA and SUBB, sized from the body-effect prediction in the same bench.
     - access bench (split_inner_mv), own row offset_read
   * - 26
     - The aggressor bench's CI set came to about 13.5 CPU minutes before the mesh.
     - risks CI time
     - The first mesh deck (3,500 nodes) took about 60 s for 10 ns alone, so the mesh was graded and cut to one bulk slab (about 700 nodes, 2 s for 10 ns). The CI set is 12 bisections and two quiet runs, about 5.6 CPU minutes.
     - README bench times
   * - 27
     - STOP released one gate after CLK fell, while the timed lines fell two and three gates later, so XA and the replica could reopen for a moment.
     - minor
     - The trip latch and the stop gate are cleared by RSTART low, a copy of the timed path, and the column gate takes CLK directly, so wlenb is high before STOP_B can rise.
     - access bench waveforms (scratch copy at tt)

Review of the local wordlines
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28
     - Without the SAE buffer the stop path still runs through the XA driver and the row driver, 0.45 to 0.55 ns from the trip to the far end of the wordline.
     - risks energy
     - Measured, not closed. Widening the stop path costs more in its own switched charge than it saves in bitline restore, so the far wordline falls about 0.43 ns after STOP_B at tt (see the wordline stop design note).
     - access bench (trip_to_wl_fall_ns)
   * - 29
     - A column in a static line hangs 32 NAND inputs on every XA line, and the replica start would have to copy that load.
     - risks energy and tracking
     - The column enters through a column-gated copy of the wordline enable, so a timed line carries 8 row-driver inputs, and RSTART carries about 18 fF.
     - access bench energy and split at SAE at every corner
   * - 30
     - A replica budget of 0.15 pJ does not close.
     - risks energy
     - The flag's gate is taken off the replica bitline while disabled. The replica costs more than its 0.20 pJ budget, and the read is met with the other groups below theirs (energy design note).
     - ``make energy``
   * - 31
     - The access bench's read is the cheapest there is. A read that changes row group and column toggles XB, SEL_B and more latches.
     - risks energy, figure read low
     - The access bench also prints the energy of a read that changes group and column.
     - access bench (energy_change_pj)
   * - 32
     - A driver and a wordline_rows a row and column adds about 528 MOS to every deck.
     - risks CI time
     - Drivers are built for WL[48..63,0] and WL[63,1..3] only, and the others are gate loads on the predecode lines in control.
     - README bench times

Review of the drawn core
------------------------

The drawn core was reviewed on its extraction, by comparing every readpath testbench at tt and ss with the schematic run and by summing the extracted capacitance on each net.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 33
     - The injector's 31 kit cells inside the drawn core need substrate taps on VSS, which join VSS to VSUB in the extraction and in the substrate, while the guard ring is meant to be the core's only tap.
     - blocks LVS of the core, and the aggressor row
     - The code decode became its own block, ``injector_decode``, beside the core. The core holds only the tap, reference and crossbar switches.
     - LVS of the drawn core
   * - 34
     - Drawn at w = 1.41 um, a tap segment extracts as the kit's fixed-width model, whose contact end is about 18% high with a few millivolts across it (about 615 ohm against 500 ohm), so every step would be about 3.1 mV.
     - risks sequencer agreement
     - The segments are drawn at the kit's 2.85 um width with l = 2.95 um, 500.3 ohm in the schematic and in the extraction.
     - offset bench (sequencer agreement), tap and injector note
   * - 35
     - On the first extracted core the split at SAE fell from 154 mV to 96 mV on the data lines at tt, the read against 40 mV of offset failed at tt and ss, and one of four mode-change reads came back right. DL and DLB carried 9.8 fF each, 3.5 fF of it between them.
     - blocks offset_read and mode_change_reads
     - The data lines were redrawn without shields on two layers, swapping tracks at the middle (3.6 fF each, 0.42 fF between them). The split at tt is back to 116 mV.
     - access and mode-change benches at every corner
   * - 36
     - The extracted latch takes 0.43 ns at ss from SAE to its rising output, against 0.28 ns on the schematic, because of wiring on sn, snb, the tail and the outputs.
     - minor (access at ss stays under 2.5 ns)
     - The inner nodes are shielded from each other (coupling 3.76 fF to 1.58 fF). The core's own row holds the latch to 0.5 ns, inside the 0.65 ns that the plan gives SAE to Q at ss.
     - own row core_sense_delay in ``signoff/core.toml``
   * - 37
     - The read energy on the extracted core is 1.013 pJ at tt against 1 pJ. The drawn sense amplifier's wiring takes a full swing every read, about 76 fJ.
     - misses energy
     - Open, in ``signoff/pending`` with three attempts (energy design note). The next is a redrawn lower half of the sense amplifier under the ring.
     - access bench energy_pj, ``make energy``
   * - 38
     - The access bench sized its 40 mV of offset from gmb/gm at 20 uA (0.223), but the aggressor's known step shows 0.268 mV of offset per mV of body step on the latch, so it applied about 48 mV.
     - false miss of offset_read
     - Both benches take gmb/gm where regeneration starts, gate and drain at the bitline level (0.247), which applies about 43 mV.
     - access bench (gmb_over_gm), aggressor bench (known_step_ratio)
   * - 39
     - The aggressor bench's first baseline started its search from 0 and the edge runs from the baseline, so the reads took different paths and every shift came out about -0.05 mV with no edge effect at all.
     - false figure of aggressor_shift
     - Every run after the first starts from the same offset, and each network has its own baseline run from there.
     - aggressor bench
   * - 40
     - On the extracted core the latch node that the last decision pulled low (about 15 fF) is reset only through the isolation PMOS from the data line and bitline. At ss the first reads after a power-down raised mid-read, and the read after test mode, find BL0 and BLB0 still 44 mV apart at the CLK edge and resolve wrong (0 of 4 mode-change reads).
     - blocks mode_change_reads at ss
     - Open. A precharge of the latch nodes from VDDP (two PMOS in series, gated by RPRE_B and SAE) fixed the reads, but the nodes then kicked the bitlines at every CLK edge, which took the sequencer's error to 3.125 mV and the known step to 1.49 of its prediction, so it was taken out. An equalizer between the latch nodes is next.
     - mode-change bench at tt and ss (pending row)
   * - 41
     - The aggressor bench bounced the logic's VSS at SAE in every run, the baselines with no edge included, so each shift left out the bounce's own effect on the offset.
     - false figure of aggressor_shift
     - The bounce comes with the edge only. The shifts stayed below the bisection's last step (0.0014 mV guarded, 0 unguarded at tt).
     - aggressor bench
   * - 42
     - The README named no corner for the injector step, no state for ITEST outside test mode, and no CLK low phase before the first read after RDY.
     - misleads users
     - Pin table and open items state them.
     - README
