# budget_garbled: a values file whose figure carries its unit (`2.0 C`), which must fail.
