# T = 27 + 256 (x - 1): one code of 16 per C at D27 = 4096
variable = "x"
fit = "least_squares"
c0 = -229.0
c1 = 256.0
c2 = 0.0
d27 = 4096
residual_max_abs_c = 0.0
