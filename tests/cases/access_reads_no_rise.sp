Access read checks, Q never rises
* Q stays low through both reads.

* CLK crosses 0.9 V at 20 ns and 28 ns, as in the access testbench.
Vclk clk 0 pulse(0 1.8 19.95n 0.1n 0.1n 3.9n 8n 2)
Vq q 0 dc 0

.control
set num_threads=1
tran 0.01n 40n
let half = 0.9
.endc

.include benches/access_reads.inc
.end
