# Offset and aggressor bench notes

## The co-simulation runs once per ngspice process

The first offset bench ran the sequencer's search as one transient and then bisected the bench sweep with one short transient per read, after `alterparam` and `reset`. Every analysis after the first printed "This VVP simulation has already run and can not be reused" and then "mismatched XSPICE/co-simulator input counts: 3/0". signoff counts that message as an ngspice error and voids the run. Parameters inside `.if` do not help either, because the condition is evaluated before the kit's parameters exist and the netlist then fails to load.

The offset bench is therefore one transient. Nine normal reads come first, and the sequencer is released from reset after them. The bisection state is a bench capacitor that a current source moves by a fixed step in a 1 ns window after each read, up when Q = 0 and down when Q = 1. The steps are 64 mV/2^k, so the state ends within 0.125 mV of the trip point, and the windows are PWL breakpoints, so the integration is exact. The aggressor bench has no co-simulation and runs one such transient per case.

## A metastable first read moved the state half a step

In the run without mismatch the first read is a perfect tie, and Q only settled 0.45 ns after CLK fell. The update window then opened at 0.25 ns into the low phase and integrated with both signs, so the state moved -18.4 mV instead of -32 mV. The windows now open 1.25 ns into the low phase. A read that stays metastable to the end of the high phase still resolves when SAE falls, and either answer is a valid step for a read that close to the trip point.

## The body-effect loop ran away in the transient

The aggressor bench holds two copies of a latch NMOS at 20 uA and VDS = 0.9 V with a gain of 1000 from the drain to the gate. The operating point was right, but the transient saw the gate-drain capacitance multiplied by the loop gain as a negative capacitance on the drain, and the gates ran to 33 V. The prediction read 36.6 mV and the run took a minute longer. A 1 nF capacitor on each drain now outweighs that term, and the prediction reads 4.45 mV, as in the body-step testbench.

## Test-mode levels arrive low at SAE

In test mode the bitlines follow the tap string, and in the 0.8 ns between the rising edge of CLK and SAE both dip, by 3.8 mV (pulled BL at level -20 mV) and 5.2 mV (reference BLB). The pulled bitline sits behind up to 7.5 kohm of string and two switches and the reference bitline behind tap 0 and two switches, so the reference follows the disturbance faster. Just before SAE the differential is about 7% below the applied level (-18.6 mV at the bitlines and -18.5 mV at the data lines for an applied -20 mV, against -19.86 mV settled). The sequencer therefore reports offsets about 7% too large, on top of its 1.25 mV quantization. With a -8.9 mV offset it reported -11.25 mV (error 2.4 mV). Moving the sweep's common level from VDD - 0.1 V to VDD - 0.02 V moved that offset by only 0.25 mV, so the common level is not the cause.

The dip is VDDP's own bounce at the CLK edge. In a scratch deck that held TM high at code 8, VDDP rose by 7 mV at the edge (CLK coupling into the clocked gates) and fell by 3 mV before SAE, and the bitlines followed it through the string and through the PMOS junctions and gates in the VDDP well. With the top of the string tied to an ideal source the error changed sign (the differential at SAE was 2.1 mV too large), because the pulled side's PULL node, with 17 switch drains in the VDDP well, then followed VDDP harder than the reference side. A low-pass filter on the string's top (about 8.7 kohm and 0.85 pF) left 0.8 mV of the opposite sign at codes 8 and 15, because each side still saw the bounce through its own path. The fix gives the reference bitline the same path as the pulled one (tap and injector note). In the same scratch deck the differential at SAE then matched the settled one within 2 uV at codes 1, 8 and 15, against errors of 0.9 mV (code 8) and 1.1 mV (code 15) before.

The offset bench prints at each strobe the dip of the lower bitline between 0.2 ns before CLK and SAE (droop_mv_k) and the change of the differential over the same interval (droop_error_mv_k). At tt without mismatch they are 1.8 to 2.8 mV and under 0.01 mV (`signoff sim` of the offset bench at tt, 2026-12-25).

## Aggressor bisection stuck at its limit with an early SAE

With the 8-row replica bitline every run of the aggressor bench ended its bisection at -15.875 mV, the edge of its range, with bisection_in_range = 0 (full run of 04:24 UTC on 2026-12-25, revision 2df5442). That held without an aggressor edge and with SUBA and SUBB tied to 0 V through the known-step sources. In a scratch copy of the first run at tt the latch resolved toward DL high while DL sat 12 mV below DLB, and SUBA and SUBB stayed within 2 mV of ground. The offset bench, which drives the same column through the same 1 kohm sources with the same clock, swept to -0.125 mV in the same run.

With the 10-row replica bitline (see the replica note), SAE fires about 20 ps later at tt, and the aggressor bench's baselines are back at -0.125 mV with the known step moving the offset by 3.5 mV against a predicted 4.45 mV (CI run of 05:24 UTC on revision bb43164). The mechanism that made the reads of this bench go one way was not isolated. The bench's printed 0 mV shifts are still one bisection step, as the review of the first cut found, and the bench is to be rebuilt with the substrate network from the drawn core.
