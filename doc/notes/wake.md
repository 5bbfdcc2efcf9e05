# Wake and sleep testbench notes

## Address inputs power VDDP in power-down

In `control`, the latch outputs a5 to a0, col3 to col0 and we have the same names as the ports A5 to A0, COL3 to COL0 and WE. SPICE node names ignore case, so each input latch has its output tied to its own input pin. While the latch is transparent and VDDP is up, the input simply drives the latch output, so reads still work. In power-down, an input held high feeds VDDP through the drain-to-body junction of the latch's output PMOS. With A[5:1] and COL0 driven through one 100 ohm source and VDDP held at 0 V, that source delivered 6.6 mA at tt, and VDDP rose to 0.92 V within 0.9 ns of the start of the transient with PD still high. In a settled power-down at ff, VDDP sat at 1.97 V and the high inputs supplied 10.9 uA, where the sleep row allows 2 uA from VDD. The latch outputs in `control` are now named a5_held, col0_held and so on, so the pins reach only latch inputs. The wake testbench still keeps the address low in power-down and raises it with the release of PD, and the sleep testbench holds every input low. The pattern testbench, whose inputs change right after the hold time, read back all 32 bits before the fix only because each input also drove its own latch output.

## RDY rises before the sense amplifier is precharged

RDY waits for VDDP and for the replica bitline, but not for the bitlines or the inner nodes of the sense amplifier. After a long sleep at ss, CLK rose with the bitlines at 1.38 V (85% of VDDP), the sense nodes at 0.79 V and both OUT and OUTB still high from the power-up. The first read was still correct, but its sense decision came 2.05 ns after CLK, against 1.77 ns after a short sleep and 1.11 ns at tt. The wake figure stays well inside 15 ns, so nothing is changed, but a marginal bitline split on the first read after a long sleep would show here first. Because both outputs can be high at the first edge, the testbench times the last rise of the output that wins, within the high phase.

The wake testbench now prints the lower bitline at the first CLK edge as a percentage of VDDP (`bitline_at_clk_pct`, lowest over the three wakes). With the local wordlines it is 88.0% at ss, with the first read correct and the wake at 5.69 ns (`signoff sim` of the wake testbench at ss, 2026-12-25). A power-down raised in the middle of a write is the harder case for the first read, and the mode-change note covers it.

## Testbench traps

- Each wake is its own transient, started by `alterparam` and `reset`. The `.ic` lines take parameters (`{vpark}`, `{vddc*d63}`), and the new values are applied at every reset, so one deck covers the long sleep, the short sleep and both data values.
- A B-source `pwl()` extrapolates its first and last segments. The clock and address sources derived from the RDY timer therefore carry flat points at both ends, otherwise A0 started at 110 V.
- signoff voids a run on any failed measure, so every `meas` in the wake testbench runs only after a vector check shows that its crossing exists. A wake that cannot be timed prints 1000 ns.
- A `when` measure whose `from` lands inside the step that holds the crossing returns -inf. The windows here start at a clock edge, at least 0.8 ns before any crossing they look for.
- Counts taken as `mean(x)*length(x)` can come out just below an integer. They are rounded with `floor(... + 0.5)`.
- A vector made in the `op` plot is gone after `reset`, so the sleep testbench carries the parked VDDP into the transient as a string variable.
