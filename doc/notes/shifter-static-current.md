# Level shifter: static current of the vdd_logic detector

## Symptom

With a 0.3/40 um detector pull-up the shifter drew 1.2 uA from vdd at the fast corner with vdd_logic present (shifter_select).

## Cause

The detector is a ratioed inverter. Its pull-up conducts whenever vdd_logic is up, and at -40 C and 3.6 V a 40 um channel still passes over 1 uA.

## Fix

The pull-up was lengthened to 80 um. The shifter now draws 0.59 uA at the fast corner and 0.24 uA at the slow corner, and the detector still pulls y low within the power-up ramp.

## Testbench artefact

shifter_track first reported 3.1 uA at slow_cold. The bench started with the write switches open, so the 32 cell nodes floated at the operating point and later recharged through the switch channels, coupling into the shifter outputs for tens of nanoseconds. The bench now starts with track asserted, and the figure is 0.35 uA.
