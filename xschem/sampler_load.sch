v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler_load.sch   Lane sampler input, 20 fF of gate} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=in}
C {iopin.sym} 300 -260 0 0 {name=p2 lab=VDD}
C {iopin.sym} 300 -220 0 0 {name=p3 lab=VSS}
T {----------------------------------------} 0 -170 0 0 0.3 0.3 {}
T {Input pair, tail tied} 0 -150 0 0 0.3 0.3 {}
T {2 x 8/0.15 draws 20.4 fF a full swing at 800 MHz (sampler bench, schematic, tt).} 780 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=MNinp W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 120 -90 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -60 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -60 0 0 {name=MNinn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -60 0 0 {name=l5 lab=in}
C {lab_pin.sym} 440 -90 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 -60 0 1 {name=l8 lab=VSS}
