# Substrate aggressor notes

## Network

Extraction carries no substrate, so the aggressor testbench adds one, typed out by `layout/substrate_network.tcl` from the flattened drawing into `benches/substrate_network.spice`. The script reads the substrate-cut regions and their SUBA and SUBB labels, the guard ring's taps, each region's own tap, the NMOS gates outside the regions and the n-wells. It lays a rectilinear mesh over the core's pair and the logic beside it, 2 um cells over the ring and 3 um around it, each cell twice the last beyond that, at most 25 um. Every node has a p-well sheet (3816 ohm/sq, the PDK's sw_pw_rs) except under an n-well, and a 25 um bulk slab below it at 10 ohm cm, and every resistor carries its dielectric capacitance. The logic is a 100 um square block 20 um east of the core, level with the pair, with 800 gates of which a quarter switch on one edge. Their 300 fF of drain and wire capacitance (C0) is shared over the block's nodes, and a tap cell every 14 um of each row holds the block's substrate to its own VSS, which bounces 50 mV for 0.3 ns at each edge. VSUB returns to the testbench's ground through 12.5 ohm and 0.2 nH of its own rail.

The same mesh gives three networks through two parameters. With `ring = 1` the guard ring's taps and the VSUB rail are there. With `ring = 0` they are not, and VSUB meets the substrate only under the NMOS outside the regions. With `side = 1` the two regions nearer the logic go to SUBA and the two farther ones to SUBB, a side-by-side pair in place of the drawn common centroid.

The first mesh had three bulk slabs and 5 um cells over the whole core, about 3,500 nodes. It took about 60 s for 10 ns on its own, which would have put the testbench near an hour, so it was graded and cut to one slab, about 700 nodes and 2 s for 10 ns.

## Testbench

The testbench holds the extracted core alone, with column 0 selected, its bitlines held 100 mV under VDDP through 1 kohm from the testbench's sources, PRE_B and SAE through kit inverters, and the output latch as the load. Each offset is found in one transient of nine reads, starting from a given offset and stepping by 4 mV, then half of the last step, down to 0.016 mV, so it covers 8 mV either side.

The first run finds the offset from 0. Every other run starts from that offset. A run with no edge is its network's baseline, and each shift is the run's offset less that baseline. When the first version started the edge runs from the baseline and the baseline from 0, the two took different paths through the reads and every shift came out about -0.05 mV with no edge at all. Until 14:30 UTC the logic's ground bounce also came in every run, baselines included, so the shifts left out the bounce's own effect. It now comes with the edge only. At tt the guarded shift went from 0.0027 to 0.0014 mV and the unguarded one stayed 0, both under the last step.

A 20 mV step between SUBA and SUBB, with no edge, must move the offset by the body effect where regeneration starts (gate and drain at the bitline level, source at 0 V), within 20%. At tt on the extracted core it moved 5.36 mV against 4.95 mV predicted, a ratio of 1.08. Taken at 20 uA and 0.9 V, the prediction was 20% low.

Two ngspice traps cost runs while the testbench was written. `compose ... values 1 -1` reads "1 -1" as one difference, so the run table keeps signs out (edge = rising - falling). A vector made with `let` after an analysis lives in that analysis's plot and is gone after the next one, so every vector that spans runs is made before the first transient.

## Results

`make aggressor-sweep` runs every position from 200 ps before to 200 ps after the 50% point of SAE, both polarities, on all three networks. The run of 11:47 to 12:04 UTC on the layout of revision 24ec218, with the ground bounce still in its baselines, gave the table below. The sweep has not been run again since the bounce came out of the baselines.

| Network | Largest shift (mV) | SUBA-SUBB peak, latch quiet (mV) | Common-mode peak (mV) | VSUB peak (mV) |
|---|---|---|---|---|
| guarded, common centroid (drawn) | 0.0017 | 0.0014 | 2.7 | 0.72 |
| unguarded, common centroid | 0 | 0.017 | 46 | 45 |
| guarded, side-by-side pair | 0.0070 | | | |

Every shift is below the bisection's last step of 0.016 mV, so none of them is resolved. The unguarded substrate follows the logic's ground bounce almost entirely (46 mV of 50 mV), but it moves both halves of the pair and the tail's body together, and the common centroid keeps their difference to 17 uV. Without the ring the pair's difference is ten times larger than with it, and the common-mode swing seventeen times larger. At 0.27 mV of offset per mV of body difference, even the unguarded difference is worth under 5 uV.
