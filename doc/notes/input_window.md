# Pattern testbench missed unlatched inputs

The pattern testbench drives A, COL, WE and D with the cycle's values only from 0.4 ns before to 0.3 ns after each rising CLK edge, and with harmful values elsewhere. Its first version still read back all 32 bits with a control block whose input latches had their outputs tied to the pins (node names that differed only in case), so nothing was latched. During a read it drove D equal to the stored bit, and the leaked write stored the same bit again. The other row of the window, which the leaked address selected, received the value it already held.

A read cycle now drives D opposite to the stored bit, so a leaked write corrupts the row being read. With the same unlatched control the pattern testbench at tt reads 0 of 32 bits right, and with the latched control all 32 (pattern testbench at tt, both runs on the current circuits apart from control).
