* AMBIT decision-path timing budget

* Times are in seconds after the rising clk edge at the macro's pin that
* starts a comparison, except those named after the falling edge. Each value
* is a plain number or a {sum} of names above it, because flow/constraint.sdc
* and measure/budget.py read this file as well as the decks.

* clock at the pin
.param budget_period = 10e-9
.param budget_fall = 5e-9

* clk pin to clkc through the clock gate and buffer, ss_cold
.param budget_clkc = 0.55e-9

* decision valid: dl at code 29 at ss_cold, then the detector's setup time
.param budget_deadline = 2.2e-9
.param budget_setup = 0.14e-9
.param budget_valid = {budget_deadline + budget_setup}

* decision needed at the sequencer's pins, slow Liberty corner
.param budget_latency = 0.76e-9
.param budget_flop_setup = 0.37e-9
.param budget_input_path = 0.64e-9
.param budget_need = {budget_fall + budget_latency - budget_flop_setup - budget_input_path}

* time the detector's hold latch has to resolve
.param budget_resolve = {budget_need - budget_deadline}

* decision held after the falling edge, as row decision_hold holds it
.param budget_hold = 1.0e-9

* DAC controls move by this time after the falling edge, then the DAC
* settles before the next clkc rise
.param budget_control = 2.2e-9
.param budget_dac_settle = 3.2e-9
.param budget_dac_guard = {budget_period + budget_clkc - budget_fall - budget_control - budget_dac_settle}
