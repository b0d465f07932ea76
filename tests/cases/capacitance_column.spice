* capacitance_column.spice  hand-written extraction for the capacitance script
.subckt column SAE Q VDDP VSS
X0 sat saf tail VSS sg13_lv_nmos w=0.75u l=0.4u
* sense nodes: SAT 1.0 + 0.5 + 0.25 + 0.125 = 1.875 fF, SAF 1.0 + 0.5 + 0.3 + 0.025 = 1.825 fF
Cw0 sat VSS 1e-15
Cw1 saf VSS 1f
C2 sat saf 0.5f
Cw3 SAE sat 0.25f
Cw4 SAE saf 3e-16
Cw5 qb sat 0.125f
Cw6 p1 saf 0.025f
* bitlines: BL 10 fF, BLB 10.1 fF
Cw7 bl VSS 9.5f
Cw8 bl VDDP 0.5f
Cw9 blb VSS 10.1e-15
.ends column
