* budget with unequal terms in both orders

.param budget_a = 3e-9
.param budget_b = 0.5e-9 $ a comment
.param budget_ab = {budget_a - budget_b}
.param budget_ba = {budget_b - budget_a + 1e-9}
