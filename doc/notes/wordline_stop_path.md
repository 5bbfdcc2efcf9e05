# Wordline stop path

SAE ends the wordline through control. In the first cut the path was nand2, and2 and a 4-input AND onto the XA line, and the wordline fell 0.55 ns after SAE, while the bitline of a selected cell falls about 1.8 V/ns at tt (about 60 fF of bitline). The bitlines of all four columns swung about 1.1 V.

The timed line now comes from an a21oi (SAE, the latched write enable and CLK in one gate) and a 2-input AND with a decode that settles during the low phase. The wordline falls 0.45 ns after SAE. The swing is still about 0.8 V, which is most of the read-energy overrun (see the energy note).
