# Unknown band on the test clock bridge

An adc_bridge with `in_low` below `in_high` gives X while its input is between them. Icarus sees 0 to X and then X to 1 on tck as two rising edges, so every clock edge advances the sequencer twice. With `in_low=0.7 in_high=1.0` and 1 ns clock edges, tm rose at 35.6 ns and done at 185.6 ns, against 65.6 ns and 365.6 ns with one threshold. The input bridge therefore has a single threshold of 0.9 V (`in_low = in_high`), which lies inside the logic swing at every supply from 1.62 V to 1.98 V.
