# Poly resistors read back as generic poly

## Failure

The first LVS runs of gm_res and qenh found res_generic_po in the layout where the schematic has res_high_po_1p41 and res_high_po_0p35. The KLayout deck also reported one rpm.1a error (rpm narrower than 1.27 um) in gm_res, and the flattened GDS that signoff extracts held no rpm layer (86/20) at all.

## Cause

The trial script ran Magic's full DRC before `gds write`. The full rules switch Magic's CIF output style to the one they check with, and the GDS written afterwards lacks the p+ poly resistor implant, so the resistor reads back as plain poly. A resistor written on its own in a fresh session keeps its implant.

## Fix

layout/resonator.tcl draws and writes GDS only. DRC is left to signoff, which runs Magic's full rules and the kit's KLayout deck on the written GDS. With that, LVS matches gm_res (27 devices) and qenh (20 devices), resistors included.
