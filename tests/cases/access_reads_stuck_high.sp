Access read checks, Q holds 1 through the read of 0
* Q rises 1.5 ns after the first CLK edge and never falls.

* CLK crosses 0.9 V at 20 ns and 28 ns, as in the access testbench.
Vclk clk 0 pulse(0 1.8 19.95n 0.1n 0.1n 3.9n 8n 2)
Vq q 0 pwl(0 0 21.45n 0 21.55n 1.8)

.control
set num_threads=1
tran 0.01n 40n
let half = 0.9
.endc

.include benches/access_reads.inc
.end
