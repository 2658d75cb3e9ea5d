# Loop bench without an operating point at slow_cold

## Symptom

In the sign-off run the stability bench gave no phase margin at slow_cold. Its post script refused the
slow-mode, high-level case, whose loop gain read -103 dB with +95 degrees at 1 kHz. The five other cases
at that corner, and every case at tt, slow and fast, were measured (worst 60.6 deg at fast).

## Cause

For that case gmin stepping and source stepping both fail, and ngspice falls back to a transient
operating point. The bench closes the loop at DC through a 1 kH inductor and injects through a 1 F
capacitor, and in the transient fallback the capacitor holds in- at 0 V while the inductor passes no
current. The AC run then starts from a point with out at 2.965 V and in- near 0 V, which is no
operating point of the follower. The port itself works there: slot_slow at slow_cold reads its +FS
cells to within 0.085% of full scale.

## Attempts

Each was run on a copy of the slow_cold deck of that one case (slow mode, in+ at vmid + 1.16 V).

| attempt | result |
|---|---|
| .nodeset of hold, hold_b, out, in-, bus and the hold shifter's nodes | fails the same way |
| the same at the case's own output level | fails the same way |
| .nodeset of the core's bias_on and bias_off as well | fast mode converges, slow mode still fails |
| gminsteps and srcsteps of 100 | the transient fallback stops with "timestep too small" |
| a 1 GOhm resistor in place of the inductor | converges to out 2.965 V with in- at 1.50 V, a state held by the slew boosters, so no loop |
| inductor and capacitor of 1 H and 1 uF, 1 mH and 1 nF, 10 uH and 10 pF | fails, or the fallback ends away from the follower's point |

The case stays unmeasured and the phase_margin row stays on the pending list. The next step is a loop
break that keeps a DC path in the transient fallback, for example Middlebrook's injection inside a
bench copy of the feedback path, or a first operating point in fast mode handed on as a full .nodeset.

## Fix

The loop is now opened by voltage injection: a 0 V source with AC 1 V in series between out and the
in- path (`vtest inverting out dc 0 ac 1`), and the loop gain is still -v(out)/v(inverting). At DC the
loop stays closed, so the transient operating point, where ngspice falls back to one, is the
follower's own point. The injection is exact while the in- gate's impedance is far above that of out,
which holds near the crossover.

Both breaks were run on the same sources at tt (`signoff sim ... stability --corner tt`, on the
intermediate core of slot-error-slow-cold.md with replicas at 1/39 and 1/15 and the earlier mirrors):

| case at tt | margin, inductor and 1 F (deg) | margin, voltage injection (deg) |
|---|---|---|
| fast mode, low / mid / high | 79.9 / 62.9 / 68.6 | 78.4 / 62.7 / 70.1 |
| slow mode, low / mid / high | 81.6 / 65.1 / 70.3 | 80.7 / 65.3 / 71.3 |

With the final core of slot-error-slow-cold.md the slow-mode high-level case at slow_cold failed once
more: gmin and source stepping failed, and the transient fallback stopped with "timestep too small"
at its default 100 ns steps. The deck now sets `optran 1 1 1 10n 3u 0`, 10 ns steps over 3 us, and
all six cases were measured at every corner (`signoff sim`, one corner at a time):

| corner | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| pm_min_deg | 58.8 | 61.7 | 55.9 | 63.3 |

The worst case is fast mode at mid-scale at every corner.
