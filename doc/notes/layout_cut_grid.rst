Via enclosure lost to grid rounding
===================================

The first DRC run of the drawn core (`signoff run signoff/lna_core.toml --only drc`) gave 407 via.4a markers
in the KLayout deck and 1,628 via.5a markers in Magic. Each source and drain strip is 0.26 um of met1 around a
0.15 um via, so the via sits 0.055 um from either edge, which is the rule. Centring it put its edge on a
0.0025 um half step, and rounding to the 5 nm grid left 0.05 um on one side. The same run found via3.1 and via3.2
markers where the top heads of the load array were stacked to met4 under the vdda band, which carries its own
via3: two via3 arrays on different offsets overlapped.

layout/lna_core.py now rounds the offset of every cut array down to the grid, so an enclosure never shrinks, and
draws each cut layer once over any area: the heads stop at met3 and the band alone carries the via3. The core has
been clean in both decks since.

Overlapping cut arrays on the z bus
-----------------------------------

The same fault came back when the z bus moved to met4 alone. Each drop and each strap of the bus got its own via3
array, and where a strap overlapped a drop the two arrays sat on different offsets. `signoff run
signoff/lna_core.toml` gave 48 via3.1_b and 32 via3.2 markers. The spans of the drops and straps are now merged
where they overlap before the cuts go in, and the same run has been clean since.

Met3 notches on the z bus
-------------------------

With M_cs at 8.1 mA the straps of the cs column widened, and two of them came to lie 0.16 and 0.27 um from a drop
of the load array over the z bus, where both are met3 of the same net. `signoff run signoff/lna_core.toml` gave 2
m3.2 markers in KLayout and 18 met3.2 markers in Magic. A gap under 0.3 um between a strap and a drop is now filled
with met3 over the height of the bus, and the two spans take one via3 array. The same run has been clean since.
