* mosfet_count.spice   Two-level hierarchy with a known MOSFET count
.subckt leaf a y VDD VSS
XM1 y a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XM2 y a VDD VDD sky130_fd_pr__pfet_01v8 L=0.15
+ W=2
XR1 a y VSS sky130_fd_pr__res_high_po L=5
.ends
.subckt pair a y VDD VSS
x1 a m VDD VSS leaf
x2 m
+ y VDD VSS leaf
XC1 a y sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends
.subckt agrquad_analog a y VDD VSS
x1 a m VDD VSS pair
x2 m n VDD VSS pair
x3 n y VDD VSS leaf
XM9 y a VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
.ends
.subckt quoted a y VDD VSS
XM1 y a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XM2 y a VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={2 * 1} nf=1
.ends
