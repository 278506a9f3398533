v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {retimer.sch   TSPC flop retiming div on ph0} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=d}
C {ipin.sym} 0 -260 0 0 {name=p2 lab=clk}
C {opin.sym} 300 -220 0 0 {name=p3 lab=q}
C {iopin.sym} 300 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} 300 -140 0 0 {name=p5 lab=VSS}
T {----------------------------------------} 0 -90 0 0 0.3 0.3 {}
T {Flop} 0 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 20 0 0 {name=MP0d W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 20 0 0 {name=l1 lab=d}
C {lab_pin.sym} 120 -10 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 50 0 1 {name=l3 lab=a0}
C {lab_pin.sym} 120 20 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 20 0 0 {name=MP0c W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 20 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 440 -10 0 1 {name=l6 lab=a0}
C {lab_pin.sym} 440 50 0 1 {name=l7 lab=x0}
C {lab_pin.sym} 440 20 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 20 0 0 {name=MN0d W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 20 0 0 {name=l9 lab=d}
C {lab_pin.sym} 760 -10 0 1 {name=l10 lab=x0}
C {lab_pin.sym} 760 50 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 760 20 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 20 0 0 {name=MP0p W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 20 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 1080 -10 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1080 50 0 1 {name=l15 lab=y0}
C {lab_pin.sym} 1080 20 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 20 0 0 {name=MN0x W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 20 0 0 {name=l17 lab=x0}
C {lab_pin.sym} 1400 -10 0 1 {name=l18 lab=y0}
C {lab_pin.sym} 1400 50 0 1 {name=l19 lab=m0}
C {lab_pin.sym} 1400 20 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 20 0 0 {name=MN0c W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 20 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 1720 -10 0 1 {name=l22 lab=m0}
C {lab_pin.sym} 1720 50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1720 20 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 20 0 0 {name=MP0y W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 20 0 0 {name=l25 lab=y0}
C {lab_pin.sym} 2040 -10 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 2040 50 0 1 {name=l27 lab=qb}
C {lab_pin.sym} 2040 20 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 20 0 0 {name=MN0k W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 20 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 2360 -10 0 1 {name=l30 lab=qb}
C {lab_pin.sym} 2360 50 0 1 {name=l31 lab=k0}
C {lab_pin.sym} 2360 20 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2660 20 0 0 {name=MN0y W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 20 0 0 {name=l33 lab=y0}
C {lab_pin.sym} 2680 -10 0 1 {name=l34 lab=k0}
C {lab_pin.sym} 2680 50 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2680 20 0 1 {name=l36 lab=VSS}
T {----------------------------------------} 0 150 0 0 0.3 0.3 {}
T {Output driver} 0 170 0 0 0.3 0.3 {}
T {Drives 16 fF of route and logic plus the TDC input. The rising q edge is two stages from clk.} 780 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MNq W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 260 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 120 230 0 1 {name=l38 lab=q}
C {lab_pin.sym} 120 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 120 260 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MPq W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 260 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 440 230 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 440 290 0 1 {name=l43 lab=q}
C {lab_pin.sym} 440 260 0 1 {name=l44 lab=VDD}
