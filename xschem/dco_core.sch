v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_core.sch   Quadrature ring with fine DAC and band bank} 0 -400 0 0 0.5 0.5 {}
T {----------------------------------------} 0 -300 0 0 0.3 0.3 {}
T {Ports} 0 -280 0 0 0.35 0.35 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=en}
C {ipin.sym} 200 -200 0 0 {name=p2 lab=band[4:0]}
C {ipin.sym} 400 -200 0 0 {name=p3 lab=fine[9:0]}
C {ipin.sym} 600 -200 0 0 {name=p4 lab=vbn}
C {ipin.sym} 800 -200 0 0 {name=p5 lab=vbp}
C {opin.sym} 1000 -200 0 0 {name=p6 lab=ph0}
C {opin.sym} 0 -140 0 0 {name=p7 lab=ph90}
C {opin.sym} 200 -140 0 0 {name=p8 lab=ph180}
C {opin.sym} 400 -140 0 0 {name=p9 lab=ph270}
C {iopin.sym} 600 -140 0 0 {name=p10 lab=VDD}
C {iopin.sym} 800 -140 0 0 {name=p11 lab=VSS}
T {----------------------------------------} 0 80 0 0 0.3 0.3 {}
T {Ring} 0 100 0 0 0.35 0.35 {}
T {Stage 1 drives ph0 and ph180 from ph90 and ph270, stage 2 drives ph90 and ph270 from ph180 and ph0.} 0 130 0 0 0.25 0.25 {}
T {Switches stay at L = 0.15 because the long tails set the current and its noise, and the switches need the speed.} 0 155 0 0 0.25 0.25 {}
T {Each latch inverter has its own tails, so in a common-mode latch-up each node meets its own latch tail against only half the main current, and the latch-up breaks.} 0 180 0 0 0.25 0.25 {}
T {Stage 1} 0 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mmain_p1a W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=head1}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=ph90}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=ph0}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=Mmain_n1a W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l5 lab=ph0}
C {lab_pin.sym} -20 520 0 0 {name=l6 lab=ph90}
C {lab_pin.sym} 20 550 0 1 {name=l7 lab=foot1}
C {lab_pin.sym} 20 520 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 300 0 0 {name=Mmain_p1b W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 270 0 1 {name=l9 lab=head1}
C {lab_pin.sym} 240 300 0 0 {name=l10 lab=ph270}
C {lab_pin.sym} 280 330 0 1 {name=l11 lab=ph180}
C {lab_pin.sym} 280 300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 520 0 0 {name=Mmain_n1b W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l13 lab=ph180}
C {lab_pin.sym} 240 520 0 0 {name=l14 lab=ph270}
C {lab_pin.sym} 280 550 0 1 {name=l15 lab=foot1}
C {lab_pin.sym} 280 520 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=Mlatch_p1a W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l17 lab=latch_head1a}
C {lab_pin.sym} 500 300 0 0 {name=l18 lab=ph0}
C {lab_pin.sym} 540 330 0 1 {name=l19 lab=ph180}
C {lab_pin.sym} 540 300 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 520 0 0 {name=Mlatch_n1a W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l21 lab=ph180}
C {lab_pin.sym} 500 520 0 0 {name=l22 lab=ph0}
C {lab_pin.sym} 540 550 0 1 {name=l23 lab=latch_foot1a}
C {lab_pin.sym} 540 520 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 300 0 0 {name=Mlatch_p1b W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l25 lab=latch_head1b}
C {lab_pin.sym} 760 300 0 0 {name=l26 lab=ph180}
C {lab_pin.sym} 800 330 0 1 {name=l27 lab=ph0}
C {lab_pin.sym} 800 300 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 520 0 0 {name=Mlatch_n1b W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=l29 lab=ph0}
C {lab_pin.sym} 760 520 0 0 {name=l30 lab=ph180}
C {lab_pin.sym} 800 550 0 1 {name=l31 lab=latch_foot1b}
C {lab_pin.sym} 800 520 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 300 0 0 {name=Mhead1 W=64 L=0.5 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 300 0 0 {name=l34 lab=main_p}
C {lab_pin.sym} 1060 330 0 1 {name=l35 lab=head1}
C {lab_pin.sym} 1060 300 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=Mfoot1 W=64 L=0.5 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l37 lab=foot1}
C {lab_pin.sym} 1020 520 0 0 {name=l38 lab=main_n}
C {lab_pin.sym} 1060 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1060 520 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 300 0 0 {name=Mlatch_head1a W=64 L=0.5 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1280 300 0 0 {name=l42 lab=latch_p}
C {lab_pin.sym} 1320 330 0 1 {name=l43 lab=latch_head1a}
C {lab_pin.sym} 1320 300 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=Mlatch_foot1a W=64 L=0.5 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 490 0 1 {name=l45 lab=latch_foot1a}
C {lab_pin.sym} 1280 520 0 0 {name=l46 lab=latch_n}
C {lab_pin.sym} 1320 550 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 520 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 300 0 0 {name=Mlatch_head1b W=64 L=0.5 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1540 300 0 0 {name=l50 lab=latch_p}
C {lab_pin.sym} 1580 330 0 1 {name=l51 lab=latch_head1b}
C {lab_pin.sym} 1580 300 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=Mlatch_foot1b W=64 L=0.5 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l53 lab=latch_foot1b}
C {lab_pin.sym} 1540 520 0 0 {name=l54 lab=latch_n}
C {lab_pin.sym} 1580 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1580 520 0 1 {name=l56 lab=VSS}
T {Stage 2} 0 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=Mmain_p2a W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l57 lab=head2}
C {lab_pin.sym} -20 860 0 0 {name=l58 lab=ph180}
C {lab_pin.sym} 20 890 0 1 {name=l59 lab=ph90}
C {lab_pin.sym} 20 860 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1080 0 0 {name=Mmain_n2a W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l61 lab=ph90}
C {lab_pin.sym} -20 1080 0 0 {name=l62 lab=ph180}
C {lab_pin.sym} 20 1110 0 1 {name=l63 lab=foot2}
C {lab_pin.sym} 20 1080 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 860 0 0 {name=Mmain_p2b W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 830 0 1 {name=l65 lab=head2}
C {lab_pin.sym} 240 860 0 0 {name=l66 lab=ph0}
C {lab_pin.sym} 280 890 0 1 {name=l67 lab=ph270}
C {lab_pin.sym} 280 860 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1080 0 0 {name=Mmain_n2b W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1050 0 1 {name=l69 lab=ph270}
C {lab_pin.sym} 240 1080 0 0 {name=l70 lab=ph0}
C {lab_pin.sym} 280 1110 0 1 {name=l71 lab=foot2}
C {lab_pin.sym} 280 1080 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 860 0 0 {name=Mlatch_p2a W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 830 0 1 {name=l73 lab=latch_head2a}
C {lab_pin.sym} 500 860 0 0 {name=l74 lab=ph90}
C {lab_pin.sym} 540 890 0 1 {name=l75 lab=ph270}
C {lab_pin.sym} 540 860 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1080 0 0 {name=Mlatch_n2a W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1050 0 1 {name=l77 lab=ph270}
C {lab_pin.sym} 500 1080 0 0 {name=l78 lab=ph90}
C {lab_pin.sym} 540 1110 0 1 {name=l79 lab=latch_foot2a}
C {lab_pin.sym} 540 1080 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 860 0 0 {name=Mlatch_p2b W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 830 0 1 {name=l81 lab=latch_head2b}
C {lab_pin.sym} 760 860 0 0 {name=l82 lab=ph270}
C {lab_pin.sym} 800 890 0 1 {name=l83 lab=ph90}
C {lab_pin.sym} 800 860 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1080 0 0 {name=Mlatch_n2b W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1050 0 1 {name=l85 lab=ph90}
C {lab_pin.sym} 760 1080 0 0 {name=l86 lab=ph270}
C {lab_pin.sym} 800 1110 0 1 {name=l87 lab=latch_foot2b}
C {lab_pin.sym} 800 1080 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 860 0 0 {name=Mhead2 W=64 L=0.5 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1020 860 0 0 {name=l90 lab=main_p}
C {lab_pin.sym} 1060 890 0 1 {name=l91 lab=head2}
C {lab_pin.sym} 1060 860 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1080 0 0 {name=Mfoot2 W=64 L=0.5 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1050 0 1 {name=l93 lab=foot2}
C {lab_pin.sym} 1020 1080 0 0 {name=l94 lab=main_n}
C {lab_pin.sym} 1060 1110 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1060 1080 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 860 0 0 {name=Mlatch_head2a W=64 L=0.5 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 830 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1280 860 0 0 {name=l98 lab=latch_p}
C {lab_pin.sym} 1320 890 0 1 {name=l99 lab=latch_head2a}
C {lab_pin.sym} 1320 860 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1080 0 0 {name=Mlatch_foot2a W=64 L=0.5 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1050 0 1 {name=l101 lab=latch_foot2a}
C {lab_pin.sym} 1280 1080 0 0 {name=l102 lab=latch_n}
C {lab_pin.sym} 1320 1110 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1320 1080 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 860 0 0 {name=Mlatch_head2b W=64 L=0.5 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 830 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1540 860 0 0 {name=l106 lab=latch_p}
C {lab_pin.sym} 1580 890 0 1 {name=l107 lab=latch_head2b}
C {lab_pin.sym} 1580 860 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1080 0 0 {name=Mlatch_foot2b W=64 L=0.5 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1050 0 1 {name=l109 lab=latch_foot2b}
C {lab_pin.sym} 1540 1080 0 0 {name=l110 lab=latch_n}
C {lab_pin.sym} 1580 1110 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1580 1080 0 1 {name=l112 lab=VSS}
T {----------------------------------------} 2400 80 0 0 0.3 0.3 {}
T {Tail references} 2400 100 0 0 0.35 0.35 {}
T {Every tail is 8 times its diode, same finger, so ratios hold over temperature.} 2400 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=Mmain_diode W=8 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l114 lab=main_p}
C {lab_pin.sym} 2420 330 0 1 {name=l115 lab=main_p}
C {lab_pin.sym} 2420 300 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 300 0 0 {name=Mmain_copy W=8 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 270 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2640 300 0 0 {name=l118 lab=main_p}
C {lab_pin.sym} 2680 330 0 1 {name=l119 lab=main_n}
C {lab_pin.sym} 2680 300 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 300 0 0 {name=Mlatch_diode W=8 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2940 270 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2900 300 0 0 {name=l122 lab=latch_p}
C {lab_pin.sym} 2940 330 0 1 {name=l123 lab=latch_p}
C {lab_pin.sym} 2940 300 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 300 0 0 {name=Mlatch_copy W=8 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3200 270 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 3160 300 0 0 {name=l126 lab=latch_p}
C {lab_pin.sym} 3200 330 0 1 {name=l127 lab=latch_n}
C {lab_pin.sym} 3200 300 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2660 520 0 0 {name=Mmain_ndiode W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 490 0 1 {name=l129 lab=main_n}
C {lab_pin.sym} 2640 520 0 0 {name=l130 lab=main_n}
C {lab_pin.sym} 2680 550 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2680 520 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3180 520 0 0 {name=Mlatch_ndiode W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 490 0 1 {name=l133 lab=latch_n}
C {lab_pin.sym} 3160 520 0 0 {name=l134 lab=latch_n}
C {lab_pin.sym} 3200 550 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 3200 520 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 740 0 0 {name=Mmain_base W=62.4 L=1 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 710 0 1 {name=l137 lab=main_p}
C {lab_pin.sym} 2380 740 0 0 {name=l138 lab=vbn}
C {lab_pin.sym} 2420 770 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2420 740 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2920 740 0 0 {name=Mlatch_base W=62.4 L=1 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 710 0 1 {name=l141 lab=latch_p}
C {lab_pin.sym} 2900 740 0 0 {name=l142 lab=vbn}
C {lab_pin.sym} 2940 770 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2940 740 0 1 {name=l144 lab=VSS}
T {Base currents, 4 times the bias diode} 2400 800 0 0 0.25 0.25 {}
T {----------------------------------------} 0 1480 0 0 0.3 0.3 {}
T {Fine DAC} 0 1500 0 0 0.35 0.35 {}
T {Each leg is steered to the main tails when its bit is 1 and to the latch tails when it is 0, so frequency rises with the code and the supply current stays flat.} 0 1530 0 0 0.25 0.25 {}
T {fine[9:6] are 8, 4, 2 and 1 units. A 16th unit feeds eight equal splitters (4, 2 and 1 to fine[5:3]), and the eighth splitter feeds eight more (fine[2:0] and one dumped LSB).} 0 1555 0 0 0.25 0.25 {}
T {Units and splitters are repeated, never scaled, because the kit models bin by total width. Splitters share gate and source and their drains sit near 1 V, so they divide equally.} 0 1580 0 0 0.25 0.25 {}
T {Unit reference} 0 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=Mdac_feed W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} -20 1700 0 0 {name=l146 lab=vbp}
C {lab_pin.sym} 20 1730 0 1 {name=l147 lab=dac0}
C {lab_pin.sym} 20 1700 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=Mdac_diode[11:0] W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l149 lab=dac0}
C {lab_pin.sym} -20 1920 0 0 {name=l150 lab=dac0}
C {lab_pin.sym} 20 1950 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 20 1920 0 1 {name=l152 lab=VSS}
T {Splitter gate, about 1.2 V} 260 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1700 0 0 {name=Mgate_diode W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1670 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 240 1700 0 0 {name=l154 lab=split_gate}
C {lab_pin.sym} 280 1730 0 1 {name=l155 lab=split_gate}
C {lab_pin.sym} 280 1700 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1920 0 0 {name=Mgate_sink W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1890 0 1 {name=l157 lab=split_gate}
C {lab_pin.sym} 240 1920 0 0 {name=l158 lab=dac0}
C {lab_pin.sym} 280 1950 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 280 1920 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1920 0 0 {name=Msplit_feed W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1890 0 1 {name=l161 lab=split1}
C {lab_pin.sym} 500 1920 0 0 {name=l162 lab=dac0}
C {lab_pin.sym} 540 1950 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 540 1920 0 1 {name=l164 lab=VSS}
T {sixteenth unit} 520 1980 0 0 0.25 0.25 {}
T {Each band bit at 0 adds a trim to the DAC feed, so the fine range stays within 26 to 32 % at tt from band 0 to band 31.} 780 1590 0 0 0.25 0.25 {}
T {Without it the starved low bands tune 1.7 times wider than band 0.} 780 1615 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1700 0 0 {name=Mtrim0 W=0.42 L=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1670 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 760 1700 0 0 {name=l166 lab=vbp}
C {lab_pin.sym} 800 1730 0 1 {name=l167 lab=trim0}
C {lab_pin.sym} 800 1700 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 1920 0 0 {name=Mtrim_switch0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1890 0 1 {name=l169 lab=trim0}
C {lab_pin.sym} 760 1920 0 0 {name=l170 lab=band[0]}
C {lab_pin.sym} 800 1950 0 1 {name=l171 lab=dac0}
C {lab_pin.sym} 800 1920 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1700 0 0 {name=Mtrim1 W=0.42 L=3.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1670 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1020 1700 0 0 {name=l174 lab=vbp}
C {lab_pin.sym} 1060 1730 0 1 {name=l175 lab=trim1}
C {lab_pin.sym} 1060 1700 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1920 0 0 {name=Mtrim_switch1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1890 0 1 {name=l177 lab=trim1}
C {lab_pin.sym} 1020 1920 0 0 {name=l178 lab=band[1]}
C {lab_pin.sym} 1060 1950 0 1 {name=l179 lab=dac0}
C {lab_pin.sym} 1060 1920 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1700 0 0 {name=Mtrim2 W=1 L=2.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1670 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 1280 1700 0 0 {name=l182 lab=vbp}
C {lab_pin.sym} 1320 1730 0 1 {name=l183 lab=trim2}
C {lab_pin.sym} 1320 1700 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1920 0 0 {name=Mtrim_switch2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1890 0 1 {name=l185 lab=trim2}
C {lab_pin.sym} 1280 1920 0 0 {name=l186 lab=band[2]}
C {lab_pin.sym} 1320 1950 0 1 {name=l187 lab=dac0}
C {lab_pin.sym} 1320 1920 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1700 0 0 {name=Mtrim3 W=0.5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1670 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1540 1700 0 0 {name=l190 lab=vbp}
C {lab_pin.sym} 1580 1730 0 1 {name=l191 lab=trim3}
C {lab_pin.sym} 1580 1700 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1920 0 0 {name=Mtrim_switch3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1890 0 1 {name=l193 lab=trim3}
C {lab_pin.sym} 1540 1920 0 0 {name=l194 lab=band[3]}
C {lab_pin.sym} 1580 1950 0 1 {name=l195 lab=dac0}
C {lab_pin.sym} 1580 1920 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1700 0 0 {name=Mtrim4 W=2.3 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1670 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1800 1700 0 0 {name=l198 lab=vbp}
C {lab_pin.sym} 1840 1730 0 1 {name=l199 lab=trim4}
C {lab_pin.sym} 1840 1700 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1920 0 0 {name=Mtrim_switch4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1890 0 1 {name=l201 lab=trim4}
C {lab_pin.sym} 1800 1920 0 0 {name=l202 lab=band[4]}
C {lab_pin.sym} 1840 1950 0 1 {name=l203 lab=dac0}
C {lab_pin.sym} 1840 1920 0 1 {name=l204 lab=VDD}
T {fine[9]} -20 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=Mleg9_[7:0] W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l205 lab=leg9}
C {lab_pin.sym} -20 2240 0 0 {name=l206 lab=dac0}
C {lab_pin.sym} 20 2270 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 20 2240 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2460 0 0 {name=Mto_main9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l209 lab=main_p}
C {lab_pin.sym} -20 2460 0 0 {name=l210 lab=fine[9]}
C {lab_pin.sym} 20 2490 0 1 {name=l211 lab=leg9}
C {lab_pin.sym} 20 2460 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2680 0 0 {name=Mto_latch9 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2650 0 1 {name=l213 lab=latch_p}
C {lab_pin.sym} -20 2680 0 0 {name=l214 lab=fine[9]}
C {lab_pin.sym} 20 2710 0 1 {name=l215 lab=leg9}
C {lab_pin.sym} 20 2680 0 1 {name=l216 lab=VDD}
T {fine[8]} 260 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 2240 0 0 {name=Mleg8_[3:0] W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 2210 0 1 {name=l217 lab=leg8}
C {lab_pin.sym} 260 2240 0 0 {name=l218 lab=dac0}
C {lab_pin.sym} 300 2270 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 300 2240 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 2460 0 0 {name=Mto_main8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 2430 0 1 {name=l221 lab=main_p}
C {lab_pin.sym} 260 2460 0 0 {name=l222 lab=fine[8]}
C {lab_pin.sym} 300 2490 0 1 {name=l223 lab=leg8}
C {lab_pin.sym} 300 2460 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 2680 0 0 {name=Mto_latch8 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 2650 0 1 {name=l225 lab=latch_p}
C {lab_pin.sym} 260 2680 0 0 {name=l226 lab=fine[8]}
C {lab_pin.sym} 300 2710 0 1 {name=l227 lab=leg8}
C {lab_pin.sym} 300 2680 0 1 {name=l228 lab=VDD}
T {fine[7]} 540 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2240 0 0 {name=Mleg7_[1:0] W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2210 0 1 {name=l229 lab=leg7}
C {lab_pin.sym} 540 2240 0 0 {name=l230 lab=dac0}
C {lab_pin.sym} 580 2270 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 580 2240 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 2460 0 0 {name=Mto_main7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 2430 0 1 {name=l233 lab=main_p}
C {lab_pin.sym} 540 2460 0 0 {name=l234 lab=fine[7]}
C {lab_pin.sym} 580 2490 0 1 {name=l235 lab=leg7}
C {lab_pin.sym} 580 2460 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 2680 0 0 {name=Mto_latch7 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 2650 0 1 {name=l237 lab=latch_p}
C {lab_pin.sym} 540 2680 0 0 {name=l238 lab=fine[7]}
C {lab_pin.sym} 580 2710 0 1 {name=l239 lab=leg7}
C {lab_pin.sym} 580 2680 0 1 {name=l240 lab=VDD}
T {fine[6]} 820 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2240 0 0 {name=Mleg6_ W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2210 0 1 {name=l241 lab=leg6}
C {lab_pin.sym} 820 2240 0 0 {name=l242 lab=dac0}
C {lab_pin.sym} 860 2270 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 860 2240 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2460 0 0 {name=Mto_main6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2430 0 1 {name=l245 lab=main_p}
C {lab_pin.sym} 820 2460 0 0 {name=l246 lab=fine[6]}
C {lab_pin.sym} 860 2490 0 1 {name=l247 lab=leg6}
C {lab_pin.sym} 860 2460 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 2680 0 0 {name=Mto_latch6 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2650 0 1 {name=l249 lab=latch_p}
C {lab_pin.sym} 820 2680 0 0 {name=l250 lab=fine[6]}
C {lab_pin.sym} 860 2710 0 1 {name=l251 lab=leg6}
C {lab_pin.sym} 860 2680 0 1 {name=l252 lab=VDD}
T {fine[5]} 1100 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2240 0 0 {name=Msplit5_[3:0] W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2210 0 1 {name=l253 lab=leg5}
C {lab_pin.sym} 1100 2240 0 0 {name=l254 lab=split_gate}
C {lab_pin.sym} 1140 2270 0 1 {name=l255 lab=split1}
C {lab_pin.sym} 1140 2240 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 2460 0 0 {name=Mto_main5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 2430 0 1 {name=l257 lab=main_p}
C {lab_pin.sym} 1100 2460 0 0 {name=l258 lab=fine[5]}
C {lab_pin.sym} 1140 2490 0 1 {name=l259 lab=leg5}
C {lab_pin.sym} 1140 2460 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 2680 0 0 {name=Mto_latch5 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 2650 0 1 {name=l261 lab=latch_p}
C {lab_pin.sym} 1100 2680 0 0 {name=l262 lab=fine[5]}
C {lab_pin.sym} 1140 2710 0 1 {name=l263 lab=leg5}
C {lab_pin.sym} 1140 2680 0 1 {name=l264 lab=VDD}
T {fine[4]} 1380 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2240 0 0 {name=Msplit4_[1:0] W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2210 0 1 {name=l265 lab=leg4}
C {lab_pin.sym} 1380 2240 0 0 {name=l266 lab=split_gate}
C {lab_pin.sym} 1420 2270 0 1 {name=l267 lab=split1}
C {lab_pin.sym} 1420 2240 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2460 0 0 {name=Mto_main4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2430 0 1 {name=l269 lab=main_p}
C {lab_pin.sym} 1380 2460 0 0 {name=l270 lab=fine[4]}
C {lab_pin.sym} 1420 2490 0 1 {name=l271 lab=leg4}
C {lab_pin.sym} 1420 2460 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2680 0 0 {name=Mto_latch4 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2650 0 1 {name=l273 lab=latch_p}
C {lab_pin.sym} 1380 2680 0 0 {name=l274 lab=fine[4]}
C {lab_pin.sym} 1420 2710 0 1 {name=l275 lab=leg4}
C {lab_pin.sym} 1420 2680 0 1 {name=l276 lab=VDD}
T {fine[3]} 1660 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2240 0 0 {name=Msplit3_ W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2210 0 1 {name=l277 lab=leg3}
C {lab_pin.sym} 1660 2240 0 0 {name=l278 lab=split_gate}
C {lab_pin.sym} 1700 2270 0 1 {name=l279 lab=split1}
C {lab_pin.sym} 1700 2240 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 2460 0 0 {name=Mto_main3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2430 0 1 {name=l281 lab=main_p}
C {lab_pin.sym} 1660 2460 0 0 {name=l282 lab=fine[3]}
C {lab_pin.sym} 1700 2490 0 1 {name=l283 lab=leg3}
C {lab_pin.sym} 1700 2460 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 2680 0 0 {name=Mto_latch3 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2650 0 1 {name=l285 lab=latch_p}
C {lab_pin.sym} 1660 2680 0 0 {name=l286 lab=fine[3]}
C {lab_pin.sym} 1700 2710 0 1 {name=l287 lab=leg3}
C {lab_pin.sym} 1700 2680 0 1 {name=l288 lab=VDD}
T {fine[2]} 1940 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 2240 0 0 {name=Msplit2_[3:0] W=1 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 2210 0 1 {name=l289 lab=leg2}
C {lab_pin.sym} 1940 2240 0 0 {name=l290 lab=split_gate}
C {lab_pin.sym} 1980 2270 0 1 {name=l291 lab=split2}
C {lab_pin.sym} 1980 2240 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 2460 0 0 {name=Mto_main2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 2430 0 1 {name=l293 lab=main_p}
C {lab_pin.sym} 1940 2460 0 0 {name=l294 lab=fine[2]}
C {lab_pin.sym} 1980 2490 0 1 {name=l295 lab=leg2}
C {lab_pin.sym} 1980 2460 0 1 {name=l296 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 2680 0 0 {name=Mto_latch2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 2650 0 1 {name=l297 lab=latch_p}
C {lab_pin.sym} 1940 2680 0 0 {name=l298 lab=fine[2]}
C {lab_pin.sym} 1980 2710 0 1 {name=l299 lab=leg2}
C {lab_pin.sym} 1980 2680 0 1 {name=l300 lab=VDD}
T {fine[1]} 2220 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 2240 0 0 {name=Msplit1_[1:0] W=1 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 2210 0 1 {name=l301 lab=leg1}
C {lab_pin.sym} 2220 2240 0 0 {name=l302 lab=split_gate}
C {lab_pin.sym} 2260 2270 0 1 {name=l303 lab=split2}
C {lab_pin.sym} 2260 2240 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 2460 0 0 {name=Mto_main1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 2430 0 1 {name=l305 lab=main_p}
C {lab_pin.sym} 2220 2460 0 0 {name=l306 lab=fine[1]}
C {lab_pin.sym} 2260 2490 0 1 {name=l307 lab=leg1}
C {lab_pin.sym} 2260 2460 0 1 {name=l308 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 2680 0 0 {name=Mto_latch1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 2650 0 1 {name=l309 lab=latch_p}
C {lab_pin.sym} 2220 2680 0 0 {name=l310 lab=fine[1]}
C {lab_pin.sym} 2260 2710 0 1 {name=l311 lab=leg1}
C {lab_pin.sym} 2260 2680 0 1 {name=l312 lab=VDD}
T {fine[0]} 2500 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 2240 0 0 {name=Msplit0_ W=1 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 2210 0 1 {name=l313 lab=leg0}
C {lab_pin.sym} 2500 2240 0 0 {name=l314 lab=split_gate}
C {lab_pin.sym} 2540 2270 0 1 {name=l315 lab=split2}
C {lab_pin.sym} 2540 2240 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 2460 0 0 {name=Mto_main0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 2430 0 1 {name=l317 lab=main_p}
C {lab_pin.sym} 2500 2460 0 0 {name=l318 lab=fine[0]}
C {lab_pin.sym} 2540 2490 0 1 {name=l319 lab=leg0}
C {lab_pin.sym} 2540 2460 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 2680 0 0 {name=Mto_latch0 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 2650 0 1 {name=l321 lab=latch_p}
C {lab_pin.sym} 2500 2680 0 0 {name=l322 lab=fine[0]}
C {lab_pin.sym} 2540 2710 0 1 {name=l323 lab=leg0}
C {lab_pin.sym} 2540 2680 0 1 {name=l324 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2240 0 0 {name=Msplit_next W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2210 0 1 {name=l325 lab=split2}
C {lab_pin.sym} 2780 2240 0 0 {name=l326 lab=split_gate}
C {lab_pin.sym} 2820 2270 0 1 {name=l327 lab=split1}
C {lab_pin.sym} 2820 2240 0 1 {name=l328 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 2240 0 0 {name=Msplit_dump W=1 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3080 2210 0 1 {name=l329 lab=latch_p}
C {lab_pin.sym} 3040 2240 0 0 {name=l330 lab=split_gate}
C {lab_pin.sym} 3080 2270 0 1 {name=l331 lab=split2}
C {lab_pin.sym} 3080 2240 0 1 {name=l332 lab=VSS}
T {eighth splitters} 2780 2180 0 0 0.25 0.25 {}
T {lvt p switches, because latch_p sits only 1 V above their gates} 2000 2740 0 0 0.25 0.25 {}
T {----------------------------------------} 3000 1480 0 0 0.3 0.3 {}
T {Band bank} 3000 1500 0 0 0.35 0.35 {}
T {Bit k adds 2^k units of 1 x 1 um MIM to every ring node, so frequency falls as the band rises.} 3000 1530 0 0 0.25 0.25 {}
T {Switches scale with the bit and sit on the bottom plate. The band bits are static, so the logic drives the switch gates directly.} 3000 1555 0 0 0.25 0.25 {}
T {band[0]} 2980 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1700 0 0 {name=Cband0_ph0_ model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 1670 0 1 {name=l333 lab=ph0}
C {lab_pin.sym} 3000 1730 0 1 {name=l334 lab=plate0_ph0}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1920 0 0 {name=Mband0_ph0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1890 0 1 {name=l335 lab=plate0_ph0}
C {lab_pin.sym} 2980 1920 0 0 {name=l336 lab=band[0]}
C {lab_pin.sym} 3020 1950 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 3020 1920 0 1 {name=l338 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2140 0 0 {name=Cband0_ph90_ model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 2110 0 1 {name=l339 lab=ph90}
C {lab_pin.sym} 3000 2170 0 1 {name=l340 lab=plate0_ph90}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2360 0 0 {name=Mband0_ph90 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2330 0 1 {name=l341 lab=plate0_ph90}
C {lab_pin.sym} 2980 2360 0 0 {name=l342 lab=band[0]}
C {lab_pin.sym} 3020 2390 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 3020 2360 0 1 {name=l344 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2580 0 0 {name=Cband0_ph180_ model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 2550 0 1 {name=l345 lab=ph180}
C {lab_pin.sym} 3000 2610 0 1 {name=l346 lab=plate0_ph180}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2800 0 0 {name=Mband0_ph180 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2770 0 1 {name=l347 lab=plate0_ph180}
C {lab_pin.sym} 2980 2800 0 0 {name=l348 lab=band[0]}
C {lab_pin.sym} 3020 2830 0 1 {name=l349 lab=VSS}
C {lab_pin.sym} 3020 2800 0 1 {name=l350 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 3020 0 0 {name=Cband0_ph270_ model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 2990 0 1 {name=l351 lab=ph270}
C {lab_pin.sym} 3000 3050 0 1 {name=l352 lab=plate0_ph270}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3240 0 0 {name=Mband0_ph270 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3210 0 1 {name=l353 lab=plate0_ph270}
C {lab_pin.sym} 2980 3240 0 0 {name=l354 lab=band[0]}
C {lab_pin.sym} 3020 3270 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 3020 3240 0 1 {name=l356 lab=VSS}
T {band[1]} 3260 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3280 1700 0 0 {name=Cband1_ph0_[1:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3280 1670 0 1 {name=l357 lab=ph0}
C {lab_pin.sym} 3280 1730 0 1 {name=l358 lab=plate1_ph0}
C {sky130_fd_pr/nfet_01v8.sym} 3280 1920 0 0 {name=Mband1_ph0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 1890 0 1 {name=l359 lab=plate1_ph0}
C {lab_pin.sym} 3260 1920 0 0 {name=l360 lab=band[1]}
C {lab_pin.sym} 3300 1950 0 1 {name=l361 lab=VSS}
C {lab_pin.sym} 3300 1920 0 1 {name=l362 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3280 2140 0 0 {name=Cband1_ph90_[1:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3280 2110 0 1 {name=l363 lab=ph90}
C {lab_pin.sym} 3280 2170 0 1 {name=l364 lab=plate1_ph90}
C {sky130_fd_pr/nfet_01v8.sym} 3280 2360 0 0 {name=Mband1_ph90 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 2330 0 1 {name=l365 lab=plate1_ph90}
C {lab_pin.sym} 3260 2360 0 0 {name=l366 lab=band[1]}
C {lab_pin.sym} 3300 2390 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 3300 2360 0 1 {name=l368 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3280 2580 0 0 {name=Cband1_ph180_[1:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3280 2550 0 1 {name=l369 lab=ph180}
C {lab_pin.sym} 3280 2610 0 1 {name=l370 lab=plate1_ph180}
C {sky130_fd_pr/nfet_01v8.sym} 3280 2800 0 0 {name=Mband1_ph180 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 2770 0 1 {name=l371 lab=plate1_ph180}
C {lab_pin.sym} 3260 2800 0 0 {name=l372 lab=band[1]}
C {lab_pin.sym} 3300 2830 0 1 {name=l373 lab=VSS}
C {lab_pin.sym} 3300 2800 0 1 {name=l374 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3280 3020 0 0 {name=Cband1_ph270_[1:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3280 2990 0 1 {name=l375 lab=ph270}
C {lab_pin.sym} 3280 3050 0 1 {name=l376 lab=plate1_ph270}
C {sky130_fd_pr/nfet_01v8.sym} 3280 3240 0 0 {name=Mband1_ph270 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 3210 0 1 {name=l377 lab=plate1_ph270}
C {lab_pin.sym} 3260 3240 0 0 {name=l378 lab=band[1]}
C {lab_pin.sym} 3300 3270 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 3300 3240 0 1 {name=l380 lab=VSS}
T {band[2]} 3540 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3560 1700 0 0 {name=Cband2_ph0_[3:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3560 1670 0 1 {name=l381 lab=ph0}
C {lab_pin.sym} 3560 1730 0 1 {name=l382 lab=plate2_ph0}
C {sky130_fd_pr/nfet_01v8.sym} 3560 1920 0 0 {name=Mband2_ph0 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 1890 0 1 {name=l383 lab=plate2_ph0}
C {lab_pin.sym} 3540 1920 0 0 {name=l384 lab=band[2]}
C {lab_pin.sym} 3580 1950 0 1 {name=l385 lab=VSS}
C {lab_pin.sym} 3580 1920 0 1 {name=l386 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3560 2140 0 0 {name=Cband2_ph90_[3:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3560 2110 0 1 {name=l387 lab=ph90}
C {lab_pin.sym} 3560 2170 0 1 {name=l388 lab=plate2_ph90}
C {sky130_fd_pr/nfet_01v8.sym} 3560 2360 0 0 {name=Mband2_ph90 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 2330 0 1 {name=l389 lab=plate2_ph90}
C {lab_pin.sym} 3540 2360 0 0 {name=l390 lab=band[2]}
C {lab_pin.sym} 3580 2390 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 3580 2360 0 1 {name=l392 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3560 2580 0 0 {name=Cband2_ph180_[3:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3560 2550 0 1 {name=l393 lab=ph180}
C {lab_pin.sym} 3560 2610 0 1 {name=l394 lab=plate2_ph180}
C {sky130_fd_pr/nfet_01v8.sym} 3560 2800 0 0 {name=Mband2_ph180 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 2770 0 1 {name=l395 lab=plate2_ph180}
C {lab_pin.sym} 3540 2800 0 0 {name=l396 lab=band[2]}
C {lab_pin.sym} 3580 2830 0 1 {name=l397 lab=VSS}
C {lab_pin.sym} 3580 2800 0 1 {name=l398 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3560 3020 0 0 {name=Cband2_ph270_[3:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3560 2990 0 1 {name=l399 lab=ph270}
C {lab_pin.sym} 3560 3050 0 1 {name=l400 lab=plate2_ph270}
C {sky130_fd_pr/nfet_01v8.sym} 3560 3240 0 0 {name=Mband2_ph270 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 3210 0 1 {name=l401 lab=plate2_ph270}
C {lab_pin.sym} 3540 3240 0 0 {name=l402 lab=band[2]}
C {lab_pin.sym} 3580 3270 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 3580 3240 0 1 {name=l404 lab=VSS}
T {band[3]} 3820 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3840 1700 0 0 {name=Cband3_ph0_[7:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3840 1670 0 1 {name=l405 lab=ph0}
C {lab_pin.sym} 3840 1730 0 1 {name=l406 lab=plate3_ph0}
C {sky130_fd_pr/nfet_01v8.sym} 3840 1920 0 0 {name=Mband3_ph0 W=3.36 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 1890 0 1 {name=l407 lab=plate3_ph0}
C {lab_pin.sym} 3820 1920 0 0 {name=l408 lab=band[3]}
C {lab_pin.sym} 3860 1950 0 1 {name=l409 lab=VSS}
C {lab_pin.sym} 3860 1920 0 1 {name=l410 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3840 2140 0 0 {name=Cband3_ph90_[7:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3840 2110 0 1 {name=l411 lab=ph90}
C {lab_pin.sym} 3840 2170 0 1 {name=l412 lab=plate3_ph90}
C {sky130_fd_pr/nfet_01v8.sym} 3840 2360 0 0 {name=Mband3_ph90 W=3.36 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 2330 0 1 {name=l413 lab=plate3_ph90}
C {lab_pin.sym} 3820 2360 0 0 {name=l414 lab=band[3]}
C {lab_pin.sym} 3860 2390 0 1 {name=l415 lab=VSS}
C {lab_pin.sym} 3860 2360 0 1 {name=l416 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3840 2580 0 0 {name=Cband3_ph180_[7:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3840 2550 0 1 {name=l417 lab=ph180}
C {lab_pin.sym} 3840 2610 0 1 {name=l418 lab=plate3_ph180}
C {sky130_fd_pr/nfet_01v8.sym} 3840 2800 0 0 {name=Mband3_ph180 W=3.36 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 2770 0 1 {name=l419 lab=plate3_ph180}
C {lab_pin.sym} 3820 2800 0 0 {name=l420 lab=band[3]}
C {lab_pin.sym} 3860 2830 0 1 {name=l421 lab=VSS}
C {lab_pin.sym} 3860 2800 0 1 {name=l422 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3840 3020 0 0 {name=Cband3_ph270_[7:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3840 2990 0 1 {name=l423 lab=ph270}
C {lab_pin.sym} 3840 3050 0 1 {name=l424 lab=plate3_ph270}
C {sky130_fd_pr/nfet_01v8.sym} 3840 3240 0 0 {name=Mband3_ph270 W=3.36 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 3210 0 1 {name=l425 lab=plate3_ph270}
C {lab_pin.sym} 3820 3240 0 0 {name=l426 lab=band[3]}
C {lab_pin.sym} 3860 3270 0 1 {name=l427 lab=VSS}
C {lab_pin.sym} 3860 3240 0 1 {name=l428 lab=VSS}
T {band[4]} 4100 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4120 1700 0 0 {name=Cband4_ph0_[15:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 4120 1670 0 1 {name=l429 lab=ph0}
C {lab_pin.sym} 4120 1730 0 1 {name=l430 lab=plate4_ph0}
C {sky130_fd_pr/nfet_01v8.sym} 4120 1920 0 0 {name=Mband4_ph0 W=6.72 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 1890 0 1 {name=l431 lab=plate4_ph0}
C {lab_pin.sym} 4100 1920 0 0 {name=l432 lab=band[4]}
C {lab_pin.sym} 4140 1950 0 1 {name=l433 lab=VSS}
C {lab_pin.sym} 4140 1920 0 1 {name=l434 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4120 2140 0 0 {name=Cband4_ph90_[15:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 4120 2110 0 1 {name=l435 lab=ph90}
C {lab_pin.sym} 4120 2170 0 1 {name=l436 lab=plate4_ph90}
C {sky130_fd_pr/nfet_01v8.sym} 4120 2360 0 0 {name=Mband4_ph90 W=6.72 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 2330 0 1 {name=l437 lab=plate4_ph90}
C {lab_pin.sym} 4100 2360 0 0 {name=l438 lab=band[4]}
C {lab_pin.sym} 4140 2390 0 1 {name=l439 lab=VSS}
C {lab_pin.sym} 4140 2360 0 1 {name=l440 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4120 2580 0 0 {name=Cband4_ph180_[15:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 4120 2550 0 1 {name=l441 lab=ph180}
C {lab_pin.sym} 4120 2610 0 1 {name=l442 lab=plate4_ph180}
C {sky130_fd_pr/nfet_01v8.sym} 4120 2800 0 0 {name=Mband4_ph180 W=6.72 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 2770 0 1 {name=l443 lab=plate4_ph180}
C {lab_pin.sym} 4100 2800 0 0 {name=l444 lab=band[4]}
C {lab_pin.sym} 4140 2830 0 1 {name=l445 lab=VSS}
C {lab_pin.sym} 4140 2800 0 1 {name=l446 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4120 3020 0 0 {name=Cband4_ph270_[15:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 4120 2990 0 1 {name=l447 lab=ph270}
C {lab_pin.sym} 4120 3050 0 1 {name=l448 lab=plate4_ph270}
C {sky130_fd_pr/nfet_01v8.sym} 4120 3240 0 0 {name=Mband4_ph270 W=6.72 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 3210 0 1 {name=l449 lab=plate4_ph270}
C {lab_pin.sym} 4100 3240 0 0 {name=l450 lab=band[4]}
C {lab_pin.sym} 4140 3270 0 1 {name=l451 lab=VSS}
C {lab_pin.sym} 4140 3240 0 1 {name=l452 lab=VSS}
T {----------------------------------------} 3800 80 0 0 0.3 0.3 {}
T {Clamp} 3800 100 0 0 0.35 0.35 {}
T {en = 0 holds ph0 = ph90 = 0 and ph180 = ph270 = 1, and on release ph0 rises first.} 3800 130 0 0 0.25 0.25 {}
T {The off dummies give every node one n and one p clamp drain, so the four loads stay equal.} 3800 155 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 300 0 0 {name=Men_p1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 270 0 1 {name=l453 lab=VDD}
C {lab_pin.sym} 3780 300 0 0 {name=l454 lab=en}
C {lab_pin.sym} 3820 330 0 1 {name=l455 lab=en_b}
C {lab_pin.sym} 3820 300 0 1 {name=l456 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 520 0 0 {name=Men_n1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 490 0 1 {name=l457 lab=en_b}
C {lab_pin.sym} 3780 520 0 0 {name=l458 lab=en}
C {lab_pin.sym} 3820 550 0 1 {name=l459 lab=VSS}
C {lab_pin.sym} 3820 520 0 1 {name=l460 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4060 300 0 0 {name=Men_p2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 270 0 1 {name=l461 lab=VDD}
C {lab_pin.sym} 4040 300 0 0 {name=l462 lab=en_b}
C {lab_pin.sym} 4080 330 0 1 {name=l463 lab=en_buf}
C {lab_pin.sym} 4080 300 0 1 {name=l464 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4060 520 0 0 {name=Men_n2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 490 0 1 {name=l465 lab=en_buf}
C {lab_pin.sym} 4040 520 0 0 {name=l466 lab=en_b}
C {lab_pin.sym} 4080 550 0 1 {name=l467 lab=VSS}
C {lab_pin.sym} 4080 520 0 1 {name=l468 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4320 300 0 0 {name=Mclamp_p_ph0 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 270 0 1 {name=l469 lab=VDD}
C {lab_pin.sym} 4300 300 0 0 {name=l470 lab=VDD}
C {lab_pin.sym} 4340 330 0 1 {name=l471 lab=ph0}
C {lab_pin.sym} 4340 300 0 1 {name=l472 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4320 520 0 0 {name=Mclamp_n_ph0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 490 0 1 {name=l473 lab=ph0}
C {lab_pin.sym} 4300 520 0 0 {name=l474 lab=en_b}
C {lab_pin.sym} 4340 550 0 1 {name=l475 lab=VSS}
C {lab_pin.sym} 4340 520 0 1 {name=l476 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4580 300 0 0 {name=Mclamp_p_ph90 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4600 270 0 1 {name=l477 lab=VDD}
C {lab_pin.sym} 4560 300 0 0 {name=l478 lab=VDD}
C {lab_pin.sym} 4600 330 0 1 {name=l479 lab=ph90}
C {lab_pin.sym} 4600 300 0 1 {name=l480 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4580 520 0 0 {name=Mclamp_n_ph90 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4600 490 0 1 {name=l481 lab=ph90}
C {lab_pin.sym} 4560 520 0 0 {name=l482 lab=en_b}
C {lab_pin.sym} 4600 550 0 1 {name=l483 lab=VSS}
C {lab_pin.sym} 4600 520 0 1 {name=l484 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4840 300 0 0 {name=Mclamp_p_ph180 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 270 0 1 {name=l485 lab=VDD}
C {lab_pin.sym} 4820 300 0 0 {name=l486 lab=en_buf}
C {lab_pin.sym} 4860 330 0 1 {name=l487 lab=ph180}
C {lab_pin.sym} 4860 300 0 1 {name=l488 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4840 520 0 0 {name=Mclamp_n_ph180 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 490 0 1 {name=l489 lab=ph180}
C {lab_pin.sym} 4820 520 0 0 {name=l490 lab=VSS}
C {lab_pin.sym} 4860 550 0 1 {name=l491 lab=VSS}
C {lab_pin.sym} 4860 520 0 1 {name=l492 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5100 300 0 0 {name=Mclamp_p_ph270 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 270 0 1 {name=l493 lab=VDD}
C {lab_pin.sym} 5080 300 0 0 {name=l494 lab=en_buf}
C {lab_pin.sym} 5120 330 0 1 {name=l495 lab=ph270}
C {lab_pin.sym} 5120 300 0 1 {name=l496 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5100 520 0 0 {name=Mclamp_n_ph270 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 490 0 1 {name=l497 lab=ph270}
C {lab_pin.sym} 5080 520 0 0 {name=l498 lab=VSS}
C {lab_pin.sym} 5120 550 0 1 {name=l499 lab=VSS}
C {lab_pin.sym} 5120 520 0 1 {name=l500 lab=VSS}
T {----------------------------------------} 3800 830 0 0 0.3 0.3 {}
T {Wire estimates} 3800 850 0 0 0.35 0.35 {}
C {capa.sym} 3800 1000 0 0 {name=cw_ph0 value=4f}
C {lab_pin.sym} 3800 970 0 1 {name=l501 lab=ph0}
C {lab_pin.sym} 3800 1030 0 1 {name=l502 lab=VSS}
T {wire estimate} 3820 990 0 0 0.2 0.2 {}
C {capa.sym} 4060 1000 0 0 {name=cw_ph90 value=4f}
C {lab_pin.sym} 4060 970 0 1 {name=l503 lab=ph90}
C {lab_pin.sym} 4060 1030 0 1 {name=l504 lab=VSS}
T {wire estimate} 4080 990 0 0 0.2 0.2 {}
C {capa.sym} 4320 1000 0 0 {name=cw_ph180 value=4f}
C {lab_pin.sym} 4320 970 0 1 {name=l505 lab=ph180}
C {lab_pin.sym} 4320 1030 0 1 {name=l506 lab=VSS}
T {wire estimate} 4340 990 0 0 0.2 0.2 {}
C {capa.sym} 4580 1000 0 0 {name=cw_ph270 value=4f}
C {lab_pin.sym} 4580 970 0 1 {name=l507 lab=ph270}
C {lab_pin.sym} 4580 1030 0 1 {name=l508 lab=VSS}
T {wire estimate} 4600 990 0 0 0.2 0.2 {}
C {capa.sym} 4840 1000 0 0 {name=cw_main_p value=6f}
C {lab_pin.sym} 4840 970 0 1 {name=l509 lab=main_p}
C {lab_pin.sym} 4840 1030 0 1 {name=l510 lab=VSS}
T {wire estimate} 4860 990 0 0 0.2 0.2 {}
C {capa.sym} 3800 1160 0 0 {name=cw_main_n value=6f}
C {lab_pin.sym} 3800 1130 0 1 {name=l511 lab=main_n}
C {lab_pin.sym} 3800 1190 0 1 {name=l512 lab=VSS}
T {wire estimate} 3820 1150 0 0 0.2 0.2 {}
C {capa.sym} 4060 1160 0 0 {name=cw_latch_p value=6f}
C {lab_pin.sym} 4060 1130 0 1 {name=l513 lab=latch_p}
C {lab_pin.sym} 4060 1190 0 1 {name=l514 lab=VSS}
T {wire estimate} 4080 1150 0 0 0.2 0.2 {}
C {capa.sym} 4320 1160 0 0 {name=cw_latch_n value=6f}
C {lab_pin.sym} 4320 1130 0 1 {name=l515 lab=latch_n}
C {lab_pin.sym} 4320 1190 0 1 {name=l516 lab=VSS}
T {wire estimate} 4340 1150 0 0 0.2 0.2 {}
C {capa.sym} 4580 1160 0 0 {name=cw_band0 value=5f}
C {lab_pin.sym} 4580 1130 0 1 {name=l517 lab=band[0]}
C {lab_pin.sym} 4580 1190 0 1 {name=l518 lab=VSS}
T {wire estimate} 4600 1150 0 0 0.2 0.2 {}
C {capa.sym} 4840 1160 0 0 {name=cw_band1 value=5f}
C {lab_pin.sym} 4840 1130 0 1 {name=l519 lab=band[1]}
C {lab_pin.sym} 4840 1190 0 1 {name=l520 lab=VSS}
T {wire estimate} 4860 1150 0 0 0.2 0.2 {}
C {capa.sym} 3800 1320 0 0 {name=cw_band2 value=5f}
C {lab_pin.sym} 3800 1290 0 1 {name=l521 lab=band[2]}
C {lab_pin.sym} 3800 1350 0 1 {name=l522 lab=VSS}
T {wire estimate} 3820 1310 0 0 0.2 0.2 {}
C {capa.sym} 4060 1320 0 0 {name=cw_band3 value=5f}
C {lab_pin.sym} 4060 1290 0 1 {name=l523 lab=band[3]}
C {lab_pin.sym} 4060 1350 0 1 {name=l524 lab=VSS}
T {wire estimate} 4080 1310 0 0 0.2 0.2 {}
C {capa.sym} 4320 1320 0 0 {name=cw_band4 value=5f}
C {lab_pin.sym} 4320 1290 0 1 {name=l525 lab=band[4]}
C {lab_pin.sym} 4320 1350 0 1 {name=l526 lab=VSS}
T {wire estimate} 4340 1310 0 0 0.2 0.2 {}
