# Bias generator at half current at slow_cold

## Symptom

The bias generator's block bench (benches/blocks/bias_generator.sp, `make block BENCH=bias_generator`)
gave 4.98 uA on every output in fast mode at slow_cold and 8.08 uA at slow, against 10 uA, and a slow
to fast ratio of 1.27 and 1.61 against 2. The startup bench of the sign-off run of commit d97da08 shows
the same in the port, read from its startup.txt 2.5 us and 4.9 us after the start:

| corner | bias lines, fast mode (uA) |
|---|---|
| tt | 10.01 |
| slow | 8.06 |
| fast | 10.02 |
| slow_cold | 4.98 |

So every whole-port figure at slow and slow_cold until then was taken with the driver core at 80% and
50% of its bias. enable_settling was met, because the lines settled, only to the wrong value.

## Cause

The reference current passed an enable switch (4/0.6 um NMOS) above the cascode diode, with its gate
at vdd. Its source sat on the top of the two-diode stack, 1.95 V at slow_cold, so its gate drive was
1.05 V against a threshold that the body effect raises above that at -40 C in the ss corner. The
bench's ideal current source then drove the pin to 8.7 V, and the stack received about half of
the current.

## Fix

The switch is gone and the reference current enters the cascode diode directly. The pull-downs on
the pin and on the mirror gate turn the generator off as before, so the switch was not needed. The block
bench now gives 10.01 to 10.02 uA in fast mode and a ratio of 1.999 at tt, slow, fast, slow_cold,
sf_cold and fs_hot, with under 0.25 nA from the supply while disabled.

The bias generator now has a block bench and is part of `make crossings`, which had not covered it.

The pull-downs have since been replaced by switches in the outputs, so that the pin stays at its
working voltage while disabled (doc/notes/bias-reference-pin.md).
