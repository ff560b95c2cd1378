# Bank risers left off the bus

## Failure

The first drawing of the interleaved banks failed LVS: 44 MIM capacitors in the layout against 38 in
the schematic after parallel ones were merged, and nets of the layout holding one bottom plate each,
such as the one at (418.6, 39.9) in bank 2.

## Cause

Each metal5 bus ran from its lane to the riser of the last group's first column. A group of several
columns has a riser in each, and the risers of the last group's other columns stood past the bus's
end, so their bottom plates joined each other but not the node. In the drawing before, each bus
ran to the end of its half of the bank, past every riser of its side.

## Fix

The bus spans every riser of its side, column by column. LVS then matches, and the bottom plates of
every group sit on outp or outn.
