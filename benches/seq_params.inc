* Sequencer settings of the whole-converter benches

* Run the bridges at the corner's supply
.param seq_vdd = {vdd}

* Clock to output of the sequencer's flops, picked by supply. The kit buffer
* after each bridge adds 0.2 to 0.3 ns, so the DAC controls move 1.2 ns after
* the falling clock edge at ss_cold.
.param seq_delay = {vdd < 1.7 ? 0.9e-9 : vdd > 1.9 ? 0.3e-9 : 0.4e-9}
