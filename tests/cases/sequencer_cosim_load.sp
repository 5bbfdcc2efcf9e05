Offset sequencer loaded through d_cosim and the Icarus shim
* Run from a folder that holds a link to the compiled sequencer, because
* ngspice lowers the case of the sim_args path.

* TCK rises every 10 ns from 5 ns, reset is released at 12 ns, Q stays low
Vtck tck 0 pulse(0 1.8 5n 0.1n 0.1n 4.9n 10n)
Vrst rst_n 0 pwl(0 0 12n 0 12.1n 1.8)
Vq q 0 0

Ainputs [tck rst_n q] [tck_d rst_d q_d] sequencer_in
.model sequencer_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

Asequencer [tck_d rst_d q_d]
+ [clk_d tm_d code4_d code3_d code2_d code1_d code0_d done_d range_d
+  off6_d off5_d off4_d off3_d off2_d off1_d off0_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["offset_sequencer.vvp"] delay=10p

Aoutputs [clk_d tm_d code4_d] [clk tm code4] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p

* TM rises on the sixth TCK edge after reset (65 ns) and CLK five edges later
* (115 ns). The strobe at 125 ns takes Q = 0, so CODE4 rises with the next level.
.control
set num_threads=1
tran 0.1n 140n
meas tran tm_rise when v(tm)=0.9 rise=1
meas tran clk_rise when v(clk)=0.9 rise=1
meas tran code4_end find v(code4) at=139n
let tm_rise_ns = tm_rise * 1e9
let clk_rise_ns = clk_rise * 1e9
echo "tm_rise_ns = $&tm_rise_ns"
echo "clk_rise_ns = $&clk_rise_ns"
echo "code4_end_v = $&code4_end"
.endc
.end
