* ----------------------------------------------------------------------------
* control.spice  input registers, access timing and sense-enable delay line
* ----------------------------------------------------------------------------
.subckt control CLK CE WE A0 A1 A2 A3 B0 B1 B2 B3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ TRIM0 TRIM1 TRIM2 CLAMP AR0 AR1 AR2 AR3 BR0 BR1 BR2 BR3
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ WLE PCH_B ISO_B SAE WDE VDDP VDD VSS

* access flip-flop, cleared at the end of each access
xact    CLK  CE   RSTB  ACT   VDDP VSS control_start

* input registers
xwe     CLK  WE   WER   VDDP  VSS  dff
xa0     CLK  A0   AR0   VDDP  VSS  dff
xa1     CLK  A1   AR1   VDDP  VSS  dff
xa2     CLK  A2   AR2   VDDP  VSS  dff
xa3     CLK  A3   AR3   VDDP  VSS  dff
xb0     CLK  B0   BR0   VDDP  VSS  dff
xb1     CLK  B1   BR1   VDDP  VSS  dff
xb2     CLK  B2   BR2   VDDP  VSS  dff
xb3     CLK  B3   BR3   VDDP  VSS  dff
xd0     CLK  D0   DR0   VDDP  VSS  dff_data
xd1     CLK  D1   DR1   VDDP  VSS  dff_data
xd2     CLK  D2   DR2   VDDP  VSS  dff_data
xd3     CLK  D3   DR3   VDDP  VSS  dff_data
xd4     CLK  D4   DR4   VDDP  VSS  dff_data
xd5     CLK  D5   DR5   VDDP  VSS  dff_data
xd6     CLK  D6   DR6   VDDP  VSS  dff_data
xd7     CLK  D7   DR7   VDDP  VSS  dff_data
xd8     CLK  D8   DR8   VDDP  VSS  dff_data
xd9     CLK  D9   DR9   VDDP  VSS  dff_data
xd10    CLK  D10  DR10  VDDP  VSS  dff_data
xd11    CLK  D11  DR11  VDDP  VSS  dff_data
xd12    CLK  D12  DR12  VDDP  VSS  dff_data
xd13    CLK  D13  DR13  VDDP  VSS  dff_data
xd14    CLK  D14  DR14  VDDP  VSS  dff_data
xd15    CLK  D15  DR15  VDDP  VSS  dff_data

* sequencer and drivers
xtimer  ACT WER EARLY LATE LAST CLAMP RSTB WLE PCH_B ISO_B SAE WDE START RWL VDDP VSS control_timer

* replica word line
xrep    WLE CLAMP RWL VDDP VDD VSS control_replica
* Wire across the 16 columns, estimated until the array is drawn.
crwl    RWL VSS 6f

* sense-enable delay line; the read stages start from START, the write
* stage from the replica word line
xline   RWL START WER TRIM0 TRIM1 TRIM2 EARLY LATE LAST VDDP VSS delay_line
.ends control
