MIM units too close to the channel
==================================

The first bias layout failed capm.11 in Magic (24 errors) and capm.2b_a in
KLayout (4 errors). The via stacks that take the top plates down to their
tracks were less than 1.34 um from the bottom plates. KLayout and Magic
also found metal3 pads under 0.24 um2 (m3.6) where a metal4 drop lands and
where a port's spine is a single track long.

The capacitor row now starts 1.5 um above its channel, a metal4 drop lands
on a 0.5 um metal3 pad, and every spine is at least 1 um long.
