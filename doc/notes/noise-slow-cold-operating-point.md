# Noise bench without an operating point at slow_cold

## Symptom

At slow_cold the noise deck finds no operating point: dynamic gmin stepping, true gmin stepping and
source stepping each fail after about a minute, and the transient operating point that ngspice then
tries does not finish within the bench's 10 minutes. At tt, slow and fast the operating point converges,
so the row (a stretch row) has figures there only.

## Attempts

Each was run on copies of that run's deck with ngspice alone, up to 15 minutes each, on an intermediate
core: the attempt of slot-error-slow-cold.md with replicas at 1/39 and 1/15 and the earlier mirrors and
cascode bias.

| attempt | slow_cold | tt |
|---|---|---|
| `.nodeset` of every level shifter's latch and driver nodes (36 shifters) | stepping fails, transient not done in 5 min | |
| shifter nodesets, `.ic` of the board's vmid at vdd/2, `optran 0 0 0 50n 5u 0` (transient point only) | converged in 34 s: out 1.4984 V, core noise 293 uV | |
| `.ic` of the board's vmid, `optran 0 0 0 50n 5u 0`, no shifter nodesets | | transient point fails, "timestep too small" |
| `.ic` of the board's vmid, `optran 1 0 0 50n 5u 0` | transient point fails | transient point fails |
| `.ic` of the board's vmid, `optran 1 1 1 50n 5u 0` | stepping and transient point fail | Newton converges, 347.9 uV |
| shifter nodesets, `.ic`, `optran 1 1 1 50n 5u 0` | stepping and transient point fail | |
| `.option rshunt=1e12`, `optran 1 1 1 50n 5u 0` | stepping and transient point fail | |
| shifter nodesets, `.ic`, `optran 1 1 1 10n 3u 0` (what rescued the loop bench) | transient point ends in 267 s at vmid 0.087 V, not the idle point | |

Without the `.ic`, the transient point starts the board's 100 nF at 0 V, and at 5 us vmid had reached
only 0.14 V. A 300 us transient point in 1 us steps stopped with "timestep too small" after 5 minutes.

## State

None of these attempts gave an operating point at every corner, so the deck kept its plain `op`. With
the final core of slot-error-slow-cold.md, whose cascode bias leaves the folding nodes 0.1 to 0.15 V
more headroom, dynamic gmin stepping converges at slow_cold: in the sign-off run of commit cbbabe0 the
point was out 1.4995 V, vmid 1.5000 V, and noise ran in about 3 minutes. The deck now also writes that
point to noise.txt, and measure/noise.py refuses a point with vmid more than 50 mV from vdd/2 or out
more than 50 mV from vmid, so that a transient fallback that ends away from idle, as in the attempts
above, fails instead of giving a figure.
