# Bias reference pin with its pad capacitance

The reference stack (XMC0 over XMN0) takes the bench's 10 uA in both modes and while disabled, so the
iref pin stays at its working voltage. Each of the four outputs is a cascode on the pin over a mirror
split into two equal halves of 4/4 um. The enable switch sits between the cascode and the mirror, and
the mode switch cuts the second half in slow mode, which halves every output without changing the
current in the stack. Both switches pass 10 uA or less with about 7 mV across them.

## Failure

On commit 4f1b411 the startup bench at slow_cold gave 4,963 ns with 20 pF from iref to ground, against
the 1,000 ns of enable_settling. That generator pulled the pin to 0.2 V while disabled (XPD0), so on
enable the 10 uA alone had to lift the pin to the two-diode stack, 0.15 us for each pF.

## Cause

Any scheme that moves the pin is slow with 20 pF on it, because the stack's impedance is high. We
first kept the stack conducting and switched only the output cascodes' gates from the pin through a
transmission gate, with the old slow mode (a second equal stack switched in parallel). On
benches/blocks/bias_generator.sp with 20 pF on the pin, enable at 3 us, slow at 6 us and back at 9 us,
run with ngspice:

| corner | enable (ns) | to slow (ns) | to fast (ns) | pin step in slow mode (V) |
|---|---|---|---|---|
| tt | 314 | 1,978 | 2,401 | -0.194 |
| slow_cold | 380 | 1,838 | 2,299 | -0.178 |

Halving the stack's current moves the pin by nearly 0.2 V, and the 20 pF takes about 2 us to follow.
The enable edge was slow too, since the cascode gates took about 100 fC from the pin (a 5 mV dip).

## Fix

The half stack is gone and slow mode is set in the outputs, as described above. The switches are
placed at the cascodes' sources, so the cascode gates stay on the pin and an edge draws almost no
charge from it. The pin and mirror pull-downs are gone. XMN0 is drawn as two 4 um fingers, the width
of a mirror half: as a single 8 um device it gave 9.82 uA in place of 10.01 uA.

benches/fixture/board.inc places 20 pF on the pin for every port bench, and the block bench has its
own. A uic run would start that capacitance empty and leave the bias off for about 4 us, so the
fixture pulls the pin to a copy of the stack for the first 100 ns. At slow_cold the pin was 0.2 mV
from its settled value when released.

## Results

`signoff sim signoff/arkod.toml startup --corner CORNER --out /tmp/biasA/startup_CORNER` on commit
80a03a2 with these changes, 20 pF on the pin:

| corner | settle_ns | pin disabled / enabled (V) | CPU (s) |
|---|---|---|---|
| tt | 173.5 | 1.9649 / 1.9651 | 203.0 |
| slow | 190.5 | 2.0115 / 2.0116 | 208.9 |
| fast | 148.5 | 1.8860 / 1.8860 | 203.5 |
| slow_cold | 207.5 | 2.1289 / 2.1290 | 212.8 |
| fast_hot | 186.5 | 1.7657 / 1.7658 | 203.3 |

The worst case was 245.5 ns at slow_cold on a bare pin. The pin moves by less than 0.16 mV between the
disabled and enabled states.

Late in a disabled stretch every bias line carries 0.19 to 0.42 nA, and the generator draws nothing
from vdd, since its stack runs on the pin's current. The port's vdd current is still falling at the
end of each stretch (at tt from 178 uA 0.4 us after enable falls to 132 uA 2 us after), so the printed
disabled_supply_ua (77 to 230 uA over the corners) is a late value, not a static one.

The loop is unchanged. At fast, stability gave 57.77 deg (`signoff sim signoff/arkod.toml stability
--corner fast`, 81.1 s) and core_loop 57.77 deg (`signoff sim signoff/driver_core.toml core_loop
--corner fast`, 67.3 s). The same core_loop run with the generator and fixture of 80a03a2 gave 57.77
deg as well (within 0.001 deg). Both runs used the driver core in the working tree at that time, which
differs from 80a03a2's (61.8 deg).
