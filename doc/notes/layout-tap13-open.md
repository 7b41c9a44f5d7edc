# tap13 open after the string was widened

## Symptom

LVS of the first drawing with 6 um string units reported 60 nets in the layout against 59 in the
schematic. The tap13 node at the right end of the string's third row was a net of its own.

## Cause

The two tap13 nodes of the string, at the end of the fourth unit in the first row and at the end
of the shunt in the third row, are joined by a Metal4 run along the first row. That run was drawn
from the first node to the riser of the g13 switches only. With 4 um units the third row ended left
of the riser. With 6 um units it ends right of it, so the vertical to the third row started where
no run reached.

## Fix

The run along the first row now goes to whichever lies further right, the riser or the third row's
node. LVS matches 168 devices and 12 ports.
