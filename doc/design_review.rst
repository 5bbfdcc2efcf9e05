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
     - Energy is budgeted net by net, each load column has a real cell on row 63, the replica bitline is quarter height and turns its own wordline off, the timing enters through 8 NAND inputs a line. The first cut still reads 1.59 pJ at tt.
     - access bench (energy by supply), row energy (pending)
   * - 5
     - The wordline had no load for the other 31 cells of the row.
     - false access and energy figures
     - ``wordline_rows`` puts 62 access gates in four RC sections ahead of the critical cell, and ``bitline_rows`` puts the undrawn rows between the sense amplifier and the drawn cells.
     - access bench
   * - 6
     - One bulk port for all latch NMOS let no substrate signal reach the pair differentially, so the aggressor row passed by construction.
     - false pass of aggressor_shift
     - The two halves of the matched pair have their own body ports SUBA and SUBB, and the network reaches each through its own lateral path. A known 20 mV step between them must move the offset by the body-effect prediction (4.45 mV at tt).
     - aggressor bench (known-step case)
   * - 7
     - A second wake in one transient starts from a VDDP that has not fallen, when cold.
     - risks wake
     - Each wake is its own transient in one deck, from the power-down state.
     - wake bench
   * - 8
     - The tap string's resistor bodies extract onto VSUB while the plan tied them to VSS.
     - blocks LVS of the core
     - ``tap_string`` has a body port SUB, tied to VSUB in the core.
     - LVS of the drawn core (pending)
   * - 9
     - At 125 C the access leakage flows through the selected string path and moves the pulled bitline by millivolts.
     - minor
     - No row runs test mode hot. The block bench measures the string and switch part (under 0.1 mV at ff), and the crossing runs are to measure the offset bench hot.
     - injector block bench at ff; crossing runs (pending)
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
     - The test clock has a 50 ns low phase, and the offset bench prints the settling residual at each strobe. The string and switch path measures 9.4 kohm and settles a 0.52 V kick to 0.1 mV in 14.3 ns at tt.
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
     - Not built yet. Once ``column_core`` is drawn, every readpath deck must include the column_core netlist extracted in the same CI run, fail when it is missing, and label its figures as extracted.
     - pending row core_extracted_in_readpath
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
