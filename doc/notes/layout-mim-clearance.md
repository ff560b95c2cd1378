# Metal3 too close to the MIM bottom plates

## Failure

The first capbank layout failed capm.11 in Magic (116 errors, metal3 within 1.34 um of the MIM layer) and capm.2b in the KLayout deck (44 errors, metal3 within 1.2 um of a bottom plate). Magic also found metal4 notches of 0.04 um beside the via3 landings. In the first top cell, two more capm.11 errors came from a channel stub under a fixed capacitor.

## Cause

The top plates of each bit's group were joined 0.45 um below the tiles, so the via3 landings and the metal3 risers from the switches came within 0.86 um of the bottom plates. The top-plate bar was 0.3 um high under a 0.33 um via3 pad. The fixed capacitors stood on the channel's edge, where stubs of the other row end.

## Fix

The top-plate bars lie 1 um below the tiles (1.41 um from the bottom plates) and are as high as the via3 pad, and the fixed capacitors stand 1.5 um clear of the channel. Both decks pass on capbank and on the whole resonator.
