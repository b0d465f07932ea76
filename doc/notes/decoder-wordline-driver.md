# Decoder word-line driver and clamp

The first row cut drove the word line from a NOR2 of WLB and CLAMP, so that
CLAMP cut the pull-up through a second pMOS in series. With both pMOS at 4 to
8 um, WLE to WL was 107 to 139 ps and the word line rose in 74 to 94 ps (10 to
90%) at tt. The series pair loaded WLB heavily and, with the slow WLE edge of
16 rows on an sg13g2_buf_2, set the delay.

CLAMP now enters the MATCH gate as a third NOR input, so the driver is a plain
inverter (5 um pMOS, 1.5 um nMOS) and the 0.5 um clamp nMOS never fights it.
The decoder bench gives 95 ps from WLE to WL and a 49 ps rise at tt, and every
word line stays low with CLAMP and WLE both high.
