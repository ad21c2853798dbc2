# Test inputs for `marten/` (written for these tests, no simulation output)

- `wrdata_two_clocks.txt`: two clocks in ngspice `wrdata` layout, 1 ns steps. `a` (period
  4 ns) rises through 0.4 V at 0.6, 4.6 and 8.6 ns and falls through it at 2.67 ns; `b`
  (period 6 ns) rises through it at 1.0 and 7.0 ns, its 1 ns sample exactly on 0.4 V.
- `wrdata_*.txt` otherwise: the first four rows of that file, each garbled one way (named in
  the file name); `wrdata_empty.txt` is empty, `wrdata_blank.txt` whitespace only.
- `tsweep_typical.csv`: a synthetic typical sweep, `R = 4 exp(0.001 (T-27)) (1 + 2e-6 (T-27)^2)`,
  `f2 = 15 MHz (1 - 0.001 (T-27))`, `f1 = R f2`, printed to 0.1 Hz; -40..125 C in 15 C steps
  and 27 C. Its quadratic fit leaves 1.80 C of curvature (unquantised).
- `tsweep_*.csv` otherwise: that sweep with no 27 C row, no `f2_hz` column, a unit after a
  number, a short row, a NaN, no rows, or nothing at all.
- `correction_missing_c2.toml`: a correction file without `c2`.
