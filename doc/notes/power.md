# Power block notes

## Header too slow at 45 um

With a 45 um hvt header, VDDP took 3.7 ns to reach 90% of VDD at ss (1.62 V, -40 C), against 2 ns. The kit's hvt PMOS leaks only about 0.1 nA/um at ff, 1.98 V and 125 C, so width costs almost nothing in power-down. We widened the header to 100 um (twenty 5 um fingers) and moved its gate driver to inv_8. VDDP now reaches 90% in 1.9 ns at ss, and the whole block draws 0.021 uA in power-down at ff.

## Detector tripped early at the fast corner

The first comparator had 1 um mirror devices and a strong tail. The mirror sat so low that the output inverter switched before the pair balanced, and on a slow ramp the detector tripped at 85% of VDD at ff. The wakes did not show it, because the sense divider lags a fast VDDP edge and RDY still came at 96%. We widened the mirror to 4 um and weakened the tail, which puts the static trip at 92.9% to 93.3% of VDD over the five corners. The testbench now keeps a second copy on a 300 ns VDDP ramp and prints its trip (trip_pct), so an early trip can no longer hide behind the divider lag.
