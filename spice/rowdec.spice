* RevTenCell row decoder: two 2-to-4 predecoders and sixteen row drivers
* The predecoders are always enabled, so WLE alone times the word line.
.subckt rowdec A5 A4 A3 A2 WLE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 VDD VSS RET
xph A5 A4 VDD PA0 PA1 PA2 PA3 VDD VSS RET predec
xpl A3 A2 VDD PB0 PB1 PB2 PB3 VDD VSS RET predec
xr0 PA0 PB0 WLE WL0 PD0 VDD VSS rowdrv
xr1 PA0 PB1 WLE WL1 PD1 VDD VSS rowdrv
xr2 PA0 PB2 WLE WL2 PD2 VDD VSS rowdrv
xr3 PA0 PB3 WLE WL3 PD3 VDD VSS rowdrv
xr4 PA1 PB0 WLE WL4 PD4 VDD VSS rowdrv
xr5 PA1 PB1 WLE WL5 PD5 VDD VSS rowdrv
xr6 PA1 PB2 WLE WL6 PD6 VDD VSS rowdrv
xr7 PA1 PB3 WLE WL7 PD7 VDD VSS rowdrv
xr8 PA2 PB0 WLE WL8 PD8 VDD VSS rowdrv
xr9 PA2 PB1 WLE WL9 PD9 VDD VSS rowdrv
xr10 PA2 PB2 WLE WL10 PD10 VDD VSS rowdrv
xr11 PA2 PB3 WLE WL11 PD11 VDD VSS rowdrv
xr12 PA3 PB0 WLE WL12 PD12 VDD VSS rowdrv
xr13 PA3 PB1 WLE WL13 PD13 VDD VSS rowdrv
xr14 PA3 PB2 WLE WL14 PD14 VDD VSS rowdrv
xr15 PA3 PB3 WLE WL15 PD15 VDD VSS rowdrv
* WIRE LOADS
* Estimates at 0.26 fF/um, the drawn bitline's 13.9 fF over 16 rows of 3.37 um: PA and PB each run
* the height of the 16 rows (53.9 um) beside the drivers. WLE runs through the drawn row drivers.
cpa0 PA0 VSS 14f
cpa1 PA1 VSS 14f
cpa2 PA2 VSS 14f
cpa3 PA3 VSS 14f
cpb0 PB0 VSS 14f
cpb1 PB1 VSS 14f
cpb2 PB2 VSS 14f
cpb3 PB3 VSS 14f
.ends rowdec
