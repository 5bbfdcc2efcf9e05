# Tap string and injector notes

## Switch width and the tap 15 path

The first cut used 2/0.15 PMOS for every tap and crossbar switch. At tap 15 the path from VDDP to the pulled bitline measured 11.4 kohm (7.5 kohm of string and 1.9 kohm per switch), above the 10 kohm that the 40 ns low phase assumes. Every switch is now 4/0.15, which gives 9.36 kohm at 27 C and settles a 0.52 V kick on the pulled bitline to 0.1 mV in 14.3 ns.

## Kick depth in the block testbench

A 55 fC kick (0.5 V on 110 fF) only moved the pulled bitline by about 0.43 V. The selected PULL node carries 17 switch drains (about 40 fF) and sits behind one switch of about 1 kohm, so it shares the kick with the bitline. The testbench now removes about 90 fC, which gives the intended 0.5 V drop.

## Reference string

The reference bitline first hung from tap 0 through one switch, about 1.9 kohm from VDDP, while the pulled bitline sat behind its tap, up to 9.4 kohm at tap 15. In test mode VDDP bounces at every CLK edge (up 7 mV, then down 3 mV before SAE at tt), and the bitlines follow it both through the string and through the junctions and gates of the PMOS devices in the VDDP well. With unequal paths the two bitlines followed it differently, and at SAE the differential was about 5% short of the applied level (offset bench note).

The reference bitline now takes the same tap of a second string, whose bottom end is left open, so it carries no current and every one of its taps sits at VDDP. REF has its own 16 switches, driven by the same select lines as PULL's. Both bitlines then see the same resistance and the same switch load for every code, and the disturbance reaches them alike. The cost is 18 res_high_po segments and 16 switches, which sit beside the tap string and draw nothing. A kick on the reference bitline now settles through the same path as one on the pulled bitline, 14.3 ns to 0.1 mV at tt and 16.5 ns at ss (injector block bench, scratch configuration, 2026-12-25).

## Off leakage at 125 C

With INJ_EN low, each bitline held 0.3 V below VDDP leaks 30 nA into the injector through its two off crossbar switches at ff, 125 C (8 pA at tt, injector block bench with the reference string). With INJ_EN high, the same leakage moves the settled difference by up to 0.17 mV at code 15 against the tap voltage. Both are small next to the access-device leakage that the hot crossing runs measure. If they ever matter, the crossbar switches can take a longer L.

## Segment width

The segments were first sized with the kit's generic res_high_po model at w = 1.41 um, l = 0.965 um (about 494 ohm). Drawn at 1.41 um, Magic extracts them as `sky130_fd_pr__res_high_po_1p41`, whose contact end carries a voltage coefficient fitted about 1.4 V. With a few millivolts across a segment that end alone is about 18% high, and a segment simulates about 615 ohm at any short length (606 ohm at l = 0.83 um). A first drawing at w = 1.42 um only made Magic fall back to the generic model, at a width the kit does not offer, so it was dropped.

The segments are now drawn at the kit's 2.85 um width, `sky130_fd_pr__res_high_po_2p85` with l = 2.95 um, in the schematic and in the extraction alike. One segment gives 500.3 ohm at 5 uA and tt, so the step stays 2.5 mV at the 5 uA bench current (scratch run of the extracted string against the schematic, 2026-12-25). The strings grow to 3.33 um a segment, and the switch columns follow that pitch.

The string hangs straight from VDDP. The earlier 0.5 ohm metal strap to a separate TAP0 pin is gone, and tap 0 of each switch row is VDDP itself.
