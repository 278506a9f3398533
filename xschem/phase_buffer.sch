v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_buffer.sch   Tapered driver into one lane sampler} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=in}
C {opin.sym} 300 -260 0 0 {name=p2 lab=out}
C {iopin.sym} 300 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} 300 -180 0 0 {name=p4 lab=VSS}
T {----------------------------------------} 0 -130 0 0 0.3 0.3 {}
T {Two stages} 0 -110 0 0 0.3 0.3 {}
T {Fanout near 3 a stage into 20 fF of route and 20 fF of sampler. lvt NMOS and twice the first drawn widths, for matching between the four phases.} 1420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -20 0 0 {name=MN1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -20 0 0 {name=l1 lab=in}
C {lab_pin.sym} 120 -50 0 1 {name=l2 lab=mid}
C {lab_pin.sym} 120 10 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -20 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 -20 0 0 {name=MP1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -20 0 0 {name=l5 lab=in}
C {lab_pin.sym} 440 -50 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 440 10 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 440 -20 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -20 0 0 {name=MN2 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -20 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 760 -50 0 1 {name=l10 lab=out}
C {lab_pin.sym} 760 10 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 760 -20 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -20 0 0 {name=MP2 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -20 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 1080 -50 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1080 10 0 1 {name=l15 lab=out}
C {lab_pin.sym} 1080 -20 0 1 {name=l16 lab=VDD}
