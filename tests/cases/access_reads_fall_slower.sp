Access read checks, fall slower than rise
* A glitch on Q crosses half the supply at 20.6 ns and 20.8 ns. Q then rises
* 1.1 ns after the first CLK edge and falls 2.3 ns after the second.

* CLK crosses 0.9 V at 20 ns and 28 ns, as in the access testbench.
Vclk clk 0 pulse(0 1.8 19.95n 0.1n 0.1n 3.9n 8n 2)
Vq q 0 pwl(0 0 20.55n 0 20.65n 1.8 20.75n 1.8 20.85n 0
+ 21.05n 0 21.15n 1.8 30.25n 1.8 30.35n 0)

.control
set num_threads=1
tran 0.01n 40n
let half = 0.9
.endc

.include benches/access_reads.inc
.end
