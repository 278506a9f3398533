v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_dummy.sch   Divider and retimer clock load copy} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=in}
C {iopin.sym} 300 -260 0 0 {name=p2 lab=VDD}
C {iopin.sym} 300 -220 0 0 {name=p3 lab=VSS}
T {----------------------------------------} 0 -170 0 0 0.3 0.3 {}
T {Divider clock buffer} 0 -150 0 0 0.3 0.3 {}
T {Same sizes as the divider, so ck1 sees the same Miller load. The dummy draws 0.7 to 0.9 % more charge a swing than the real ph0 load at 800 MHz (load bench, schematic, tt, ss_hot, ff_cold).} 1420 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=MNck1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 120 -90 0 1 {name=l2 lab=ck1}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -60 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 -60 0 0 {name=MPck1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -60 0 0 {name=l5 lab=in}
C {lab_pin.sym} 440 -90 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=ck1}
C {lab_pin.sym} 440 -60 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 -60 0 0 {name=MNck2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -60 0 0 {name=l9 lab=ck1}
C {lab_pin.sym} 760 -90 0 1 {name=l10 lab=ck}
C {lab_pin.sym} 760 -30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 760 -60 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -60 0 0 {name=MPck2 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -60 0 0 {name=l13 lab=ck1}
C {lab_pin.sym} 1080 -90 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1080 -30 0 1 {name=l15 lab=ck}
C {lab_pin.sym} 1080 -60 0 1 {name=l16 lab=VDD}
T {----------------------------------------} 0 70 0 0 0.3 0.3 {}
T {Retimer flop with d low} 0 90 0 0 0.3 0.3 {}
T {d is tied low because div is low for N-1 cycles in N.} 3020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 180 0 0 {name=MP0d W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 180 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 120 150 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 120 210 0 1 {name=l19 lab=a0}
C {lab_pin.sym} 120 180 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 180 0 0 {name=MP0c W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 180 0 0 {name=l21 lab=in}
C {lab_pin.sym} 440 150 0 1 {name=l22 lab=a0}
C {lab_pin.sym} 440 210 0 1 {name=l23 lab=x0}
C {lab_pin.sym} 440 180 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 180 0 0 {name=MN0d W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 180 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 760 150 0 1 {name=l26 lab=x0}
C {lab_pin.sym} 760 210 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 760 180 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 180 0 0 {name=MP0p W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 180 0 0 {name=l29 lab=in}
C {lab_pin.sym} 1080 150 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1080 210 0 1 {name=l31 lab=y0}
C {lab_pin.sym} 1080 180 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 180 0 0 {name=MN0x W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 180 0 0 {name=l33 lab=x0}
C {lab_pin.sym} 1400 150 0 1 {name=l34 lab=y0}
C {lab_pin.sym} 1400 210 0 1 {name=l35 lab=m0}
C {lab_pin.sym} 1400 180 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 180 0 0 {name=MN0c W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 180 0 0 {name=l37 lab=in}
C {lab_pin.sym} 1720 150 0 1 {name=l38 lab=m0}
C {lab_pin.sym} 1720 210 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1720 180 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 180 0 0 {name=MP0y W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 180 0 0 {name=l41 lab=y0}
C {lab_pin.sym} 2040 150 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2040 210 0 1 {name=l43 lab=qb}
C {lab_pin.sym} 2040 180 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 180 0 0 {name=MN0k W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 180 0 0 {name=l45 lab=in}
C {lab_pin.sym} 2360 150 0 1 {name=l46 lab=qb}
C {lab_pin.sym} 2360 210 0 1 {name=l47 lab=k0}
C {lab_pin.sym} 2360 180 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2660 180 0 0 {name=MN0y W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 180 0 0 {name=l49 lab=y0}
C {lab_pin.sym} 2680 150 0 1 {name=l50 lab=k0}
C {lab_pin.sym} 2680 210 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2680 180 0 1 {name=l52 lab=VSS}
