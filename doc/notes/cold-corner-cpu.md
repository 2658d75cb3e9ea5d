# CPU time of the static benches at -40 C

## Symptom

In a whole sign-off run of commit 0e9bbc8 (all benches at once on 8 cores), linearity took 10 to 11
minutes at tt and slow, 46 minutes at fast, and had not finished after its 60-minute limit at
slow_cold, which failed the run. startup took 3 minutes at tt and 27 at slow_cold. Both corners that
run slowly are at -40 C. The whole-port slot benches ran as fast at slow_cold as at tt.

## Cause

The time goes into the sparse matrix factorisation. The startup deck of that run, cut to 300 ns and run
alone at slow_cold with `rusage all`, and the same deck at 27 C with the ss models:

| startup deck, 300 ns | -40 C | 27 C |
|---|---|---|
| total analysis (s) | 194.4 | 15.5 |
| matrix factor (s) | 165.3 | 2.6 |
| matrix load (s) | 19.3 | 11.7 |
| iterations | 2,614 | 2,057 |

The linearity deck cut to 400 ns at the fast corner took 343 s against 71 s with the same models at
27 C, for a similar number of iterations. A DC sweep of 200 devices of each kind (hv and lv MOS, rppd,
cap_cmim) at -40 C and 27 C took the same time, so no single device model is slow in itself. We did
not find which entries of the matrix make the factorisation slow.

| attempt on the 300 ns startup deck at slow_cold | result |
|---|---|
| `.option klu` | ngspice stops with "out of memory" on these OSDI models |
| `.option pivtol=1e-10` | factor time not lower |
| `.option pivrel=0.1` | factor time not lower, and the transient did not start |
| `.option gmin=1e-10` | factor time not lower |
| storage cells without their switches | 180 s against 196 s, so the cells are not the cause |

## Fix

- The static benches read each level in 50 ns instead of 80 ns, since each read settles in well under
  20 ns. The linearity run falls from 2.79 us to 1.83 us. Against 80 ns, the 30 offset samples moved
  together by about -0.09 mV (samples 1 to 5, old core), so sigma does not change.
- linearity may run 120 minutes instead of 60.

The cause itself stays open; the whole run is longer than its 30-minute aim mostly because of it.
