# Level shifter: latch pull-up strength

## Symptom

The first shifter had 0.5/0.8 um latch pull-ups. In shifter_select at the slow corner the delay from the falling input to out was 1.88 ns, against 0.97 ns for the rising input, which left little of the 2.0 ns budget.

## Cause

When the input falls, node x is charged only through its latch pull-up once y has been pulled low. A 0.5/0.8 um PMOS at 3.0 V and 125 C takes most of a nanosecond to lift x and the first inverter gate.

## Fix

The pull-ups were widened to 1/0.5 um. The sf crossing (-40 C, 3.6 V, vdd_logic 1.08 V) still flips in 0.84 ns, and the slow-corner delay fell to 1.41 ns with 0.26 ns of skew.
