v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_gate.sch   Glitch-free gate on one clock phase} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 -260 0 0 {name=p2 lab=en}
C {ipin.sym} 0 -220 0 0 {name=p3 lab=clr}
C {opin.sym} 300 -180 0 0 {name=p4 lab=en_next}
C {opin.sym} 300 -140 0 0 {name=p5 lab=gclk}
C {iopin.sym} 300 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} 300 -60 0 0 {name=p7 lab=VSS}
T {----------------------------------------} 0 -10 0 0 0.3 0.3 {}
T {Clock and clear buffers} 0 10 0 0 0.3 0.3 {}
T {The AND takes ckd, so the ring node drives only the ckb inverter, whose load is the same with the gate open or closed. Driven from the ring node, the AND's Miller charge slowed the ring by 0.7 % when the gate opened (doc/failures/clk_gate_load_step.rst).} 2060 40 0 0 0.2 0.2 {}
T {The latches run on ckd2, two inverters after ckd, so enabled changes only after ckd is low at the AND.} 2060 70 0 0 0.2 0.2 {}
T {ckb inverter 1.26/0.84 um: the ring node rises at about 5 mV/ps, so its threshold mismatch sets the phase spacing. Larger takes the ss_hot top band under 880 MHz. The lvt NMOS pulls its threshold to about 0.7 V, where the ring is high half the time.} 2060 100 0 0 0.2 0.2 {}
T {Every clock-path NMOS is lvt: the regular device's threshold spreads 2.5 times wider at small sizes in the kit's mismatch model.} 2060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 160 0 0 {name=MNck3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 160 0 0 {name=l200 lab=ckd}
C {lab_pin.sym} 2420 130 0 1 {name=l201 lab=ckb2}
C {lab_pin.sym} 2420 190 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 2420 160 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2720 160 0 0 {name=MPck3 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 160 0 0 {name=l204 lab=ckd}
C {lab_pin.sym} 2740 130 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 2740 190 0 1 {name=l206 lab=ckb2}
C {lab_pin.sym} 2740 160 0 1 {name=l207 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3040 160 0 0 {name=MNck4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 160 0 0 {name=l208 lab=ckb2}
C {lab_pin.sym} 3060 130 0 1 {name=l209 lab=ckd2}
C {lab_pin.sym} 3060 190 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 3060 160 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3360 160 0 0 {name=MPck4 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3340 160 0 0 {name=l212 lab=ckb2}
C {lab_pin.sym} 3380 130 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 3380 190 0 1 {name=l214 lab=ckd2}
C {lab_pin.sym} 3380 160 0 1 {name=l215 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MNck1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 120 70 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MPck1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 100 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 440 70 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 440 130 0 1 {name=l7 lab=ckb}
C {lab_pin.sym} 440 100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 100 0 0 {name=MNck2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 100 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 760 70 0 1 {name=l10 lab=ckd}
C {lab_pin.sym} 760 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 760 100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 100 0 0 {name=MPck2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 100 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 1080 70 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1080 130 0 1 {name=l15 lab=ckd}
C {lab_pin.sym} 1080 100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 100 0 0 {name=MNclr W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 100 0 0 {name=l17 lab=clr}
C {lab_pin.sym} 1400 70 0 1 {name=l18 lab=clrb}
C {lab_pin.sym} 1400 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1400 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MPclr W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l21 lab=clr}
C {lab_pin.sym} 1720 70 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1720 130 0 1 {name=l23 lab=clrb}
C {lab_pin.sym} 1720 100 0 1 {name=l24 lab=VDD}
T {----------------------------------------} 0 230 0 0 0.3 0.3 {}
T {Master latch, open while clk is high} 0 250 0 0 0.3 0.3 {}
T {en_next is taken from the master. It holds from the falling edge, and the next gate samples it a quarter period later.} 3340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=MNmi W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 340 0 0 {name=l25 lab=ckd2}
C {lab_pin.sym} 120 310 0 1 {name=l26 lab=m}
C {lab_pin.sym} 120 370 0 1 {name=l27 lab=en}
C {lab_pin.sym} 120 340 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 340 0 0 {name=MPmi W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 340 0 0 {name=l29 lab=ckb2}
C {lab_pin.sym} 440 310 0 1 {name=l30 lab=en}
C {lab_pin.sym} 440 370 0 1 {name=l31 lab=m}
C {lab_pin.sym} 440 340 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 340 0 0 {name=MNma W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 340 0 0 {name=l33 lab=m}
C {lab_pin.sym} 760 310 0 1 {name=l34 lab=mb}
C {lab_pin.sym} 760 370 0 1 {name=l35 lab=xm}
C {lab_pin.sym} 760 340 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 340 0 0 {name=MNmb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 340 0 0 {name=l37 lab=clrb}
C {lab_pin.sym} 1080 310 0 1 {name=l38 lab=xm}
C {lab_pin.sym} 1080 370 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1080 340 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 340 0 0 {name=MPma W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 340 0 0 {name=l41 lab=m}
C {lab_pin.sym} 1400 310 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1400 370 0 1 {name=l43 lab=mb}
C {lab_pin.sym} 1400 340 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 340 0 0 {name=MPmb W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 340 0 0 {name=l45 lab=clrb}
C {lab_pin.sym} 1720 310 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1720 370 0 1 {name=l47 lab=mb}
C {lab_pin.sym} 1720 340 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 340 0 0 {name=MNmd W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 340 0 0 {name=l49 lab=mb}
C {lab_pin.sym} 2040 310 0 1 {name=l50 lab=en_next}
C {lab_pin.sym} 2040 370 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2040 340 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 340 0 0 {name=MPmd W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 340 0 0 {name=l53 lab=mb}
C {lab_pin.sym} 2360 310 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 2360 370 0 1 {name=l55 lab=en_next}
C {lab_pin.sym} 2360 340 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2660 340 0 0 {name=MNmh W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 340 0 0 {name=l57 lab=ckb2}
C {lab_pin.sym} 2680 310 0 1 {name=l58 lab=m}
C {lab_pin.sym} 2680 370 0 1 {name=l59 lab=en_next}
C {lab_pin.sym} 2680 340 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 340 0 0 {name=MPmh W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 340 0 0 {name=l61 lab=ckd2}
C {lab_pin.sym} 3000 310 0 1 {name=l62 lab=en_next}
C {lab_pin.sym} 3000 370 0 1 {name=l63 lab=m}
C {lab_pin.sym} 3000 340 0 1 {name=l64 lab=VDD}
T {----------------------------------------} 0 470 0 0 0.3 0.3 {}
T {Slave latch, open while clk is low} 0 490 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 580 0 0 {name=MNsi W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 580 0 0 {name=l65 lab=ckb2}
C {lab_pin.sym} 120 550 0 1 {name=l66 lab=s}
C {lab_pin.sym} 120 610 0 1 {name=l67 lab=en_next}
C {lab_pin.sym} 120 580 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 580 0 0 {name=MPsi W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 580 0 0 {name=l69 lab=ckd2}
C {lab_pin.sym} 440 550 0 1 {name=l70 lab=en_next}
C {lab_pin.sym} 440 610 0 1 {name=l71 lab=s}
C {lab_pin.sym} 440 580 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 580 0 0 {name=MNsa W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 580 0 0 {name=l73 lab=s}
C {lab_pin.sym} 760 550 0 1 {name=l74 lab=sb}
C {lab_pin.sym} 760 610 0 1 {name=l75 lab=xs}
C {lab_pin.sym} 760 580 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 580 0 0 {name=MNsb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 580 0 0 {name=l77 lab=clrb}
C {lab_pin.sym} 1080 550 0 1 {name=l78 lab=xs}
C {lab_pin.sym} 1080 610 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1080 580 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 580 0 0 {name=MPsa W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 580 0 0 {name=l81 lab=s}
C {lab_pin.sym} 1400 550 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1400 610 0 1 {name=l83 lab=sb}
C {lab_pin.sym} 1400 580 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 580 0 0 {name=MPsb W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 580 0 0 {name=l85 lab=clrb}
C {lab_pin.sym} 1720 550 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1720 610 0 1 {name=l87 lab=sb}
C {lab_pin.sym} 1720 580 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 580 0 0 {name=MNsd W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 580 0 0 {name=l89 lab=sb}
C {lab_pin.sym} 2040 550 0 1 {name=l90 lab=enabled}
C {lab_pin.sym} 2040 610 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2040 580 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 580 0 0 {name=MPsd W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 580 0 0 {name=l93 lab=sb}
C {lab_pin.sym} 2360 550 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 2360 610 0 1 {name=l95 lab=enabled}
C {lab_pin.sym} 2360 580 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2660 580 0 0 {name=MNsh W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 580 0 0 {name=l97 lab=ckd2}
C {lab_pin.sym} 2680 550 0 1 {name=l98 lab=s}
C {lab_pin.sym} 2680 610 0 1 {name=l99 lab=enabled}
C {lab_pin.sym} 2680 580 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 580 0 0 {name=MPsh W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 580 0 0 {name=l101 lab=ckb2}
C {lab_pin.sym} 3000 550 0 1 {name=l102 lab=enabled}
C {lab_pin.sym} 3000 610 0 1 {name=l103 lab=s}
C {lab_pin.sym} 3000 580 0 1 {name=l104 lab=VDD}
T {----------------------------------------} 0 710 0 0 0.3 0.3 {}
T {Clock AND} 0 730 0 0 0.3 0.3 {}
T {NAND and inverter about twice the first drawn widths, for matching; the ckb inverter sets the duty.} 2060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 820 0 0 {name=MNaa W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 820 0 0 {name=l105 lab=ckd}
C {lab_pin.sym} 120 790 0 1 {name=l106 lab=gclkb}
C {lab_pin.sym} 120 850 0 1 {name=l107 lab=xa}
C {lab_pin.sym} 120 820 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 820 0 0 {name=MNab W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 820 0 0 {name=l109 lab=enabled}
C {lab_pin.sym} 440 790 0 1 {name=l110 lab=xa}
C {lab_pin.sym} 440 850 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 440 820 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 820 0 0 {name=MPaa W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 820 0 0 {name=l113 lab=ckd}
C {lab_pin.sym} 760 790 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 760 850 0 1 {name=l115 lab=gclkb}
C {lab_pin.sym} 760 820 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1060 820 0 0 {name=MPab W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 820 0 0 {name=l117 lab=enabled}
C {lab_pin.sym} 1080 790 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1080 850 0 1 {name=l119 lab=gclkb}
C {lab_pin.sym} 1080 820 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 820 0 0 {name=MNa W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 820 0 0 {name=l121 lab=gclkb}
C {lab_pin.sym} 1400 790 0 1 {name=l122 lab=gclk}
C {lab_pin.sym} 1400 850 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1400 820 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 820 0 0 {name=MPa W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 820 0 0 {name=l125 lab=gclkb}
C {lab_pin.sym} 1720 790 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 1720 850 0 1 {name=l127 lab=gclk}
C {lab_pin.sym} 1720 820 0 1 {name=l128 lab=VDD}
