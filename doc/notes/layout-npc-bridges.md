# npc slivers between gate landings

## Symptom
The first KLayout DRC of the drawn core found one npc.1 error (npc narrower than 0.27 um) and two npc.2 errors (npc spacing under 0.27 um), all between the gate landings of neighbouring transistors in the decoder rows. Magic found nothing, because it makes its own npc.

## Cause
The npc boxes around the gate licons were merged by growing them by half the spacing and shrinking them back. Where two neighbouring devices have different widths, their landings sit at different heights and overlap only partly in x, so the grown shapes merged into a staircase whose shrunk form left a narrow step and a notch.

## Fix
npc is now drawn as one box a landing. Boxes at exactly the same height that sit closer than 0.27 um are joined by a bridge of the same height. Landings at different heights are kept 0.27 um apart when the row is placed, which also keeps every npc box 0.09 um from the source and drain licons.

## Runs
`signoff run signoff/core.toml --only drc` on the layout as drawn before commit a9c9f02, and the same command on every later layout, which report no npc error.
