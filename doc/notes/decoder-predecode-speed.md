# Decoder predecode speed

With the first predecode sizing (0.5 um nMOS in the TB NOR2, 1.0 um pMOS in the
G and T inverters) the address took 0.47 ns at tt from B0 to the row MATCH
nodes, on the first 16 pairs. TB and GB are the first gate level and also
drive 8 rows each, whose transmission-gate compares connect the line to their
EQ nodes, so TB fell slowly and delayed T and P behind it.

The first-level gates and the T, G, P and PB drivers were widened (see the
schematic notes) and the compare gates cut to 0.3/0.5 um. The worst decode
over all 256 pairs is now 0.36 ns at tt and 0.58 ns at ss, against WLE
arriving 0.7 ns into each pair in the bench. Most of what remains lies in the
slow edge of the bench's input buffer and in the three-high pMOS stack of
MATCH.
