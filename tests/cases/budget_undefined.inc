* budget whose sum names a later parameter

.param budget_a = {budget_b + 1e-9}
.param budget_b = 2e-9
