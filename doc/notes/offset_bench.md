# Offset and aggressor bench notes

## The co-simulation runs once per ngspice process

The first offset bench ran the sequencer's search as one transient and then bisected the bench sweep with one short transient per read, after `alterparam` and `reset`. Every analysis after the first printed "This VVP simulation has already run and can not be reused" and then "mismatched XSPICE/co-simulator input counts: 3/0". signoff counts that message as an ngspice error and voids the run. Parameters inside `.if` do not help either, because the condition is evaluated before the kit's parameters exist and the netlist then fails to load.

The offset bench is therefore one transient. Nine normal reads come first, and the sequencer is released from reset after them. The bisection state is a bench capacitor that a current source moves by a fixed step in a 1 ns window after each read, up when Q = 0 and down when Q = 1. The steps are 64 mV/2^k, so the state ends within 0.125 mV of the trip point, and the windows are PWL breakpoints, so the integration is exact. The aggressor bench has no co-simulation and runs one such transient per case.

## A metastable first read moved the state half a step

In the run without mismatch the first read is a perfect tie, and Q only settled 0.45 ns after CLK fell. The update window then opened at 0.25 ns into the low phase and integrated with both signs, so the state moved -18.4 mV instead of -32 mV. The windows now open 1.25 ns into the low phase. A read that stays metastable to the end of the high phase still resolves when SAE falls, and either answer is a valid step for a read that close to the trip point.
