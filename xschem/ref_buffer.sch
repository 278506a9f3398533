v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_buffer.sch   Reference squarer for the TDC and logic} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ref_in}
C {opin.sym} -400 80 0 0 {name=p2 lab=ref_out}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
T {Tapered inverters} -40 200 0 0 0.3 0.3 {}
T {pmos near three times nmos so that the rising edge, which the TDC uses, is as fast as the fall} 0 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=a1}
C {lab_pin.sym} 20 430 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=ref_in}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 400 0 0 {name=MP1 W=1.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 370 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 430 0 1 {name=l6 lab=a1}
C {lab_pin.sym} 140 400 0 0 {name=l7 lab=ref_in}
C {lab_pin.sym} 180 400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MN2 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l9 lab=a2}
C {lab_pin.sym} 340 430 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 300 400 0 0 {name=l11 lab=a1}
C {lab_pin.sym} 340 400 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=MP2 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 500 430 0 1 {name=l14 lab=a2}
C {lab_pin.sym} 460 400 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 500 400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MN3 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l17 lab=a3}
C {lab_pin.sym} 660 430 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l19 lab=a2}
C {lab_pin.sym} 660 400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP3 W=4.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 820 430 0 1 {name=l22 lab=a3}
C {lab_pin.sym} 780 400 0 0 {name=l23 lab=a2}
C {lab_pin.sym} 820 400 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MN4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l25 lab=ref_out}
C {lab_pin.sym} 980 430 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 940 400 0 0 {name=l27 lab=a3}
C {lab_pin.sym} 980 400 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 400 0 0 {name=MP4 W=9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1140 430 0 1 {name=l30 lab=ref_out}
C {lab_pin.sym} 1100 400 0 0 {name=l31 lab=a3}
C {lab_pin.sym} 1140 400 0 1 {name=l32 lab=VDD}
