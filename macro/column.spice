* ----------------------------------------------------------------------------
* column.spice  one bit column of the array
* ----------------------------------------------------------------------------
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B ISO_B SAE WDE D QCLAMP Q VDD VDDP VSS

* bitcells
xcell0  WL0  BL BLB VDD VSS bitcell
xcell1  WL1  BL BLB VDD VSS bitcell
xcell2  WL2  BL BLB VDD VSS bitcell
xcell3  WL3  BL BLB VDD VSS bitcell
xcell4  WL4  BL BLB VDD VSS bitcell
xcell5  WL5  BL BLB VDD VSS bitcell
xcell6  WL6  BL BLB VDD VSS bitcell
xcell7  WL7  BL BLB VDD VSS bitcell
xcell8  WL8  BL BLB VDD VSS bitcell
xcell9  WL9  BL BLB VDD VSS bitcell
xcell10 WL10 BL BLB VDD VSS bitcell
xcell11 WL11 BL BLB VDD VSS bitcell
xcell12 WL12 BL BLB VDD VSS bitcell
xcell13 WL13 BL BLB VDD VSS bitcell
xcell14 WL14 BL BLB VDD VSS bitcell
xcell15 WL15 BL BLB VDD VSS bitcell

* bitline wire
* Estimated at 10 fF for the 16-cell run of each bitline, and dropped once the
* column is drawn and its extracted netlist replaces this one.
cwire_bl  BL  VSS 10f
cwire_blb BLB VSS 10f

* periphery on VDDP
xprecharge PCH_B BL BLB VDDP                       precharge
xwrite     WDE D BL BLB VDDP VSS                   write_driver
xsense     SAE ISO_B PCH_B BL BLB QCLAMP Q VDDP VSS sense_amp
.ends column
