# A correction file with c2 left out: load_correction must refuse it.
c0 = -923.0
c1 = 1100.0
d27 = 4096
residual_max_abs_c = 0.1
