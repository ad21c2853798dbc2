# budget_no_typical: budget_basic's values with a tsweep at tt, 0.7 V only, which must fail.
