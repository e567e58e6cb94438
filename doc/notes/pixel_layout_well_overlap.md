# Well band over the follower's cell

## What failed

The first placement of the pixel's well band stopped Magic's check with "Can't overlap those layers" along the top of the native follower.

## Cause

The band was painted from y=9.2 um, while the follower's generated cell, substrate ring and implants included, reaches y=9.21 um. Magic will not paint n-well over the types that the child cell holds there.

## Fix

The band starts at y=9.3 um. The select and reset diffusions are still 0.5 um inside it, and they keep the 0.76 um that a thick-oxide p diffusion in a well needs from the follower's substrate ring.
