# Shared guard rings put their contacts too close

## Failure

The first gm_res layout abutted its transistors so that neighbouring guard rings shared one side. Magic reported 131 licon.2 errors and the KLayout deck 163 (contacts closer than 0.17 um), with diff/tap.3 and li.3 errors where rings of different height met.

## Cause

Each generator cell arrays the contacts of its own ring from the ring's own length. Two rings laid on one line carry two contact arrays at different offsets, which overlap or fall closer than the contact spacing.

## Fix

Each device keeps its own ring and the bounding boxes abut, which leaves 0.36 um between rings. A local interconnect strip along the ring edges that face the channel joins every ring of a group and meets the body contact at the group's left end, so no ring is tied through the substrate alone. gm_res, cmfb, qenh and capbank then pass both decks.
