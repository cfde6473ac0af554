# Misses

Test cases that fail and stay in, and weaknesses found by a probe or by reasoning. They do not fail CI.

| case | where | what fails | figure |
|---|---|---|---|
| test_settling_model_follows_ngspice_within_a_third_at_ss_hot | tests/test_design.py (xfail, strict) | the settling model of python/kohma/design.py against ngspice integrator runs at ss_hot | the model reads the 100 ohm ideal-switch cases up to 1.7 times high and the 13 uA IBIAS case 1.9 times low |
