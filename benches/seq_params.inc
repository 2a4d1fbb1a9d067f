* Sequencer settings of the whole-converter benches

.include budget.inc

* Run the bridges at the corner's supply
.param seq_vdd = {vdd}

* Take each decision at the time the flip-flops need it
.param seq_decision_delay = {budget_fall - budget_need}

* Move the DAC controls, trk and cmp_en at the budget's time after the
* falling edge. The kit buffer after each bridge takes its share, picked by
* supply.
.param seq_buffer = {vdd < 1.7 ? 0.3e-9 : vdd > 1.9 ? 0.15e-9 : 0.2e-9}
.param seq_delay = {budget_control - seq_buffer}
