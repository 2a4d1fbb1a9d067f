* budget with a line that is not a parameter

.param budget_a = 3e-9
set budget_b 2e-9
