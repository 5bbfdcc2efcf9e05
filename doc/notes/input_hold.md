# Input hold time at the slow corner

With the inputs held for 0.3 ns after the rising edge of CLK, the pattern testbench read 30 of 32 bits at ss (1.62 V, -40 C). The two misses were rows 54 and 62 in the first pass, both written 0 and read back as 1. Both use the timed line XA6, and in the cycles that wrote them A2 and A1 fall together once the hold time has passed. This points at the hold time of the kit latch, which closes some time after its GATE_N input and is slowest cold at 1.62 V, so the falling address reached the decode and ended the write early. The latch nodes themselves were not probed.

The pins now need 0.6 ns of hold, and the pattern testbench drives that limit. With 0.6 ns it reads all 32 bits at ss (pattern testbench at ss).
