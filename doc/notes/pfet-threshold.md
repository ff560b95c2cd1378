# PMOS mirrors in the bias and DAC cells

## Failure

The first bias cell used pfet_01v8 mirrors (W = 4 um, L = 2 um at 10 uA). The source-gate voltage came out at 1.40 V at tt, which left too little headroom for a cascode above outputs at 0.5 to 0.8 V.

## Cause

The regular-threshold PMOS of the kit needs 1.40 V of source-gate voltage at 10 uA with W/L = 2 at tt, about 0.6 V more than the cells were planned for.

## Fix

Every PMOS mirror and cascode in bias and dac is pfet_01v8_lvt. At 10 uA with W/L = 4 the source-gate voltage is 0.79 V at tt. The bias outputs give 10.08 uA at tt and change by less than 0.1% between 0.5 V and 0.8 V at every corner.
