# Planted bias fault that opened the loop

**What failed.** The whole CI run of f53cfb5 failed its faults check on the driver core.
`fault_circuit` (tests/faults/bias_ratio.patch) widened both halves of the input stage's bias mirror
four times. On the new bias generator and the longer mirrors, core_loop at slow_cold could not
measure a phase margin: "loop gain has 90 degrees at the lowest frequency, so the feedback is not
negative". A run that gives no value is an error, not a fail, so no item of core_phase_margin went
from pass to fail. At fast the same patch gave values (30.6 deg at its worst).

**Cause.** At four times the current the input pairs' tail leaves too little headroom at slow_cold
for at least one of the eighteen operating points, and the loop there is no longer a negative
feedback loop. The measurement rightly refuses to call that a margin.

**Fix.** The slip is now twice the width (w=8u ng=2 for w=4u), the same kind of mistake a size
typed for one mirror on the other makes. `signoff sim signoff/driver_core.toml core_loop` on a
patched copy, five corners: every corner gives a value and every corner misses 55 deg, 46.36 deg at
fast to 53.44 deg at fast_hot, each worst at fast mode, vmid + 0.2 V.
