# Both SR inputs pulsed during a slow decision

With centred output inverters (0.84/0.42) on the latch nodes, a read with a small split let both inner nodes sag together to about 0.8 V before they parted. OUT and OUTB then both rose to 0.9 V, so the SR latch saw set and reset at once and Q was right only because the losing side fell first.

The output inverters are now skewed low (0.42 um PMOS, 1 um NMOS, trip near 0.6 V). In the same read the losing output now stays below 20 mV.
