v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider.sch   TSPC divider by 5 to 8} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 -260 0 0 {name=p2 lab=n_sel[1:0]}
C {ipin.sym} 0 -220 0 0 {name=p3 lab=rst}
C {opin.sym} 300 -180 0 0 {name=p4 lab=div}
C {iopin.sym} 300 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} 300 -100 0 0 {name=p6 lab=VSS}
T {----------------------------------------} 0 -50 0 0 0.3 0.3 {}
T {Clock and control buffers} 0 -30 0 0 0.3 0.3 {}
T {ck1 is small to keep the ph0 load light. ck2 drives 17 clock gates. cw_ck is a wire estimate, 20 um over the four flops.} 3660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MNck1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 120 30 0 1 {name=l2 lab=ck1}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 60 0 0 {name=MPck1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 60 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 440 90 0 1 {name=l7 lab=ck1}
C {lab_pin.sym} 440 60 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 60 0 0 {name=MNck2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 60 0 0 {name=l9 lab=ck1}
C {lab_pin.sym} 760 30 0 1 {name=l10 lab=ck}
C {lab_pin.sym} 760 90 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 760 60 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 60 0 0 {name=MPck2 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 60 0 0 {name=l13 lab=ck1}
C {lab_pin.sym} 1080 30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1080 90 0 1 {name=l15 lab=ck}
C {lab_pin.sym} 1080 60 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 60 0 0 {name=MNrst W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 60 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 1400 30 0 1 {name=l18 lab=rstb}
C {lab_pin.sym} 1400 90 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1400 60 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 60 0 0 {name=MPrst W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 60 0 0 {name=l21 lab=rst}
C {lab_pin.sym} 1720 30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1720 90 0 1 {name=l23 lab=rstb}
C {lab_pin.sym} 1720 60 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 60 0 0 {name=MNod W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 60 0 0 {name=l25 lab=n_sel[0]}
C {lab_pin.sym} 2040 30 0 1 {name=l26 lab=odd}
C {lab_pin.sym} 2040 90 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2040 60 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 60 0 0 {name=MPod W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 60 0 0 {name=l29 lab=n_sel[0]}
C {lab_pin.sym} 2360 30 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 2360 90 0 1 {name=l31 lab=odd}
C {lab_pin.sym} 2360 60 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2660 60 0 0 {name=MNshort W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 60 0 0 {name=l33 lab=n_sel[1]}
C {lab_pin.sym} 2680 30 0 1 {name=l34 lab=short}
C {lab_pin.sym} 2680 90 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2680 60 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 60 0 0 {name=MPshort W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 60 0 0 {name=l37 lab=n_sel[1]}
C {lab_pin.sym} 3000 30 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 3000 90 0 1 {name=l39 lab=short}
C {lab_pin.sym} 3000 60 0 1 {name=l40 lab=VDD}
C {capa.sym} 3300 60 0 0 {name=cw_ck m=1 value=3f}
C {lab_pin.sym} 3300 30 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 3300 90 0 0 {name=l42 lab=VSS}
T {----------------------------------------} 0 190 0 0 0.3 0.3 {}
T {Reset release} 0 210 0 0 0.3 0.3 {}
T {hold is set by rst at once and cleared on the first ck edge after rst falls, so the count starts one edge later.} 4940 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=MPrd W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l43 lab=rstb}
C {lab_pin.sym} 120 270 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 120 330 0 1 {name=l45 lab=ar}
C {lab_pin.sym} 120 300 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=MPrc W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 300 0 0 {name=l47 lab=ck}
C {lab_pin.sym} 440 270 0 1 {name=l48 lab=ar}
C {lab_pin.sym} 440 330 0 1 {name=l49 lab=xr}
C {lab_pin.sym} 440 300 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 300 0 0 {name=MNrd W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 300 0 0 {name=l51 lab=rstb}
C {lab_pin.sym} 760 270 0 1 {name=l52 lab=xr}
C {lab_pin.sym} 760 330 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 760 300 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 300 0 0 {name=MPrp W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 300 0 0 {name=l55 lab=ck}
C {lab_pin.sym} 1080 270 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1080 330 0 1 {name=l57 lab=yr}
C {lab_pin.sym} 1080 300 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 300 0 0 {name=MNrx W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 300 0 0 {name=l59 lab=xr}
C {lab_pin.sym} 1400 270 0 1 {name=l60 lab=yr}
C {lab_pin.sym} 1400 330 0 1 {name=l61 lab=mr}
C {lab_pin.sym} 1400 300 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MNrc W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 300 0 0 {name=l63 lab=ck}
C {lab_pin.sym} 1720 270 0 1 {name=l64 lab=mr}
C {lab_pin.sym} 1720 330 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1720 300 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 300 0 0 {name=MPry W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 300 0 0 {name=l67 lab=yr}
C {lab_pin.sym} 2040 270 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 2040 330 0 1 {name=l69 lab=rst_d}
C {lab_pin.sym} 2040 300 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 300 0 0 {name=MNrk W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 300 0 0 {name=l71 lab=ck}
C {lab_pin.sym} 2360 270 0 1 {name=l72 lab=rst_d}
C {lab_pin.sym} 2360 330 0 1 {name=l73 lab=kr}
C {lab_pin.sym} 2360 300 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2660 300 0 0 {name=MNry W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 300 0 0 {name=l75 lab=yr}
C {lab_pin.sym} 2680 270 0 1 {name=l76 lab=kr}
C {lab_pin.sym} 2680 330 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2680 300 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 300 0 0 {name=MNha W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 300 0 0 {name=l79 lab=rst_d}
C {lab_pin.sym} 3000 270 0 1 {name=l80 lab=holdb}
C {lab_pin.sym} 3000 330 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 3000 300 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 300 0 0 {name=MNhb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 300 0 0 {name=l83 lab=rst}
C {lab_pin.sym} 3320 270 0 1 {name=l84 lab=holdb}
C {lab_pin.sym} 3320 330 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 3320 300 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3620 300 0 0 {name=MPha W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3600 300 0 0 {name=l87 lab=rst_d}
C {lab_pin.sym} 3640 270 0 1 {name=l88 lab=xh}
C {lab_pin.sym} 3640 330 0 1 {name=l89 lab=holdb}
C {lab_pin.sym} 3640 300 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3940 300 0 0 {name=MPhb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 300 0 0 {name=l91 lab=rst}
C {lab_pin.sym} 3960 270 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 3960 330 0 1 {name=l93 lab=xh}
C {lab_pin.sym} 3960 300 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4260 300 0 0 {name=MNhold W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4240 300 0 0 {name=l95 lab=holdb}
C {lab_pin.sym} 4280 270 0 1 {name=l96 lab=hold}
C {lab_pin.sym} 4280 330 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 4280 300 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4580 300 0 0 {name=MPhold W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4560 300 0 0 {name=l99 lab=holdb}
C {lab_pin.sym} 4600 270 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 4600 330 0 1 {name=l101 lab=hold}
C {lab_pin.sym} 4600 300 0 1 {name=l102 lab=VDD}
T {----------------------------------------} 0 430 0 0 0.3 0.3 {}
T {Flop 0, reset high} 0 450 0 0 0.3 0.3 {}
T {Reset state p0..p3 = 1 0 1 1 puts the first div edge on the (N-1)th ck edge after hold falls.} 3660 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=MP0d W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 540 0 0 {name=l103 lab=g}
C {lab_pin.sym} 120 510 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 120 570 0 1 {name=l105 lab=a0}
C {lab_pin.sym} 120 540 0 1 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 540 0 0 {name=MP0c W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 540 0 0 {name=l107 lab=ck}
C {lab_pin.sym} 440 510 0 1 {name=l108 lab=a0}
C {lab_pin.sym} 440 570 0 1 {name=l109 lab=x0}
C {lab_pin.sym} 440 540 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 540 0 0 {name=MN0d W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 540 0 0 {name=l111 lab=g}
C {lab_pin.sym} 760 510 0 1 {name=l112 lab=x0}
C {lab_pin.sym} 760 570 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 760 540 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 540 0 0 {name=MP0p W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 540 0 0 {name=l115 lab=ck}
C {lab_pin.sym} 1080 510 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 1080 570 0 1 {name=l117 lab=y0}
C {lab_pin.sym} 1080 540 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 540 0 0 {name=MN0x W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 540 0 0 {name=l119 lab=x0}
C {lab_pin.sym} 1400 510 0 1 {name=l120 lab=y0}
C {lab_pin.sym} 1400 570 0 1 {name=l121 lab=m0}
C {lab_pin.sym} 1400 540 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 540 0 0 {name=MN0c W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 540 0 0 {name=l123 lab=ck}
C {lab_pin.sym} 1720 510 0 1 {name=l124 lab=m0}
C {lab_pin.sym} 1720 570 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1720 540 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 540 0 0 {name=MP0y W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 540 0 0 {name=l127 lab=y0}
C {lab_pin.sym} 2040 510 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 2040 570 0 1 {name=l129 lab=p0}
C {lab_pin.sym} 2040 540 0 1 {name=l130 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 540 0 0 {name=MN0k W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 540 0 0 {name=l131 lab=ck}
C {lab_pin.sym} 2360 510 0 1 {name=l132 lab=p0}
C {lab_pin.sym} 2360 570 0 1 {name=l133 lab=k0}
C {lab_pin.sym} 2360 540 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2660 540 0 0 {name=MN0y W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 540 0 0 {name=l135 lab=y0}
C {lab_pin.sym} 2680 510 0 1 {name=l136 lab=k0}
C {lab_pin.sym} 2680 570 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2680 540 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 540 0 0 {name=MN0r W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 540 0 0 {name=l139 lab=hold}
C {lab_pin.sym} 3000 510 0 1 {name=l140 lab=y0}
C {lab_pin.sym} 3000 570 0 1 {name=l141 lab=m0}
C {lab_pin.sym} 3000 540 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 540 0 0 {name=MP0r W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 540 0 0 {name=l143 lab=holdb}
C {lab_pin.sym} 3320 510 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 3320 570 0 1 {name=l145 lab=p0}
C {lab_pin.sym} 3320 540 0 1 {name=l146 lab=VDD}
T {----------------------------------------} 0 670 0 0 0.3 0.3 {}
T {Flop 1, reset low} 0 690 0 0 0.3 0.3 {}
T {x1 is pulled low only while ck is high, where stage 1 cannot pull up, so the reset never fights it.} 4300 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 780 0 0 {name=MP1d W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 780 0 0 {name=l147 lab=d1}
C {lab_pin.sym} 120 750 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 120 810 0 1 {name=l149 lab=a1}
C {lab_pin.sym} 120 780 0 1 {name=l150 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=MP1c W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 780 0 0 {name=l151 lab=ck}
C {lab_pin.sym} 440 750 0 1 {name=l152 lab=a1}
C {lab_pin.sym} 440 810 0 1 {name=l153 lab=x1}
C {lab_pin.sym} 440 780 0 1 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 780 0 0 {name=MN1d W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 780 0 0 {name=l155 lab=d1}
C {lab_pin.sym} 760 750 0 1 {name=l156 lab=x1}
C {lab_pin.sym} 760 810 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 760 780 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 780 0 0 {name=MP1p W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 780 0 0 {name=l159 lab=ck}
C {lab_pin.sym} 1080 750 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 1080 810 0 1 {name=l161 lab=y1}
C {lab_pin.sym} 1080 780 0 1 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 780 0 0 {name=MN1x W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 780 0 0 {name=l163 lab=x1}
C {lab_pin.sym} 1400 750 0 1 {name=l164 lab=y1}
C {lab_pin.sym} 1400 810 0 1 {name=l165 lab=m1}
C {lab_pin.sym} 1400 780 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 780 0 0 {name=MN1c W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 780 0 0 {name=l167 lab=ck}
C {lab_pin.sym} 1720 750 0 1 {name=l168 lab=m1}
C {lab_pin.sym} 1720 810 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1720 780 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 780 0 0 {name=MP1y W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 780 0 0 {name=l171 lab=y1}
C {lab_pin.sym} 2040 750 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 2040 810 0 1 {name=l173 lab=p1}
C {lab_pin.sym} 2040 780 0 1 {name=l174 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 780 0 0 {name=MN1k W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 780 0 0 {name=l175 lab=ck}
C {lab_pin.sym} 2360 750 0 1 {name=l176 lab=p1}
C {lab_pin.sym} 2360 810 0 1 {name=l177 lab=k1}
C {lab_pin.sym} 2360 780 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2660 780 0 0 {name=MN1y W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 780 0 0 {name=l179 lab=y1}
C {lab_pin.sym} 2680 750 0 1 {name=l180 lab=k1}
C {lab_pin.sym} 2680 810 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 2680 780 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 780 0 0 {name=MN1r W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 780 0 0 {name=l183 lab=hold}
C {lab_pin.sym} 3000 750 0 1 {name=l184 lab=x1}
C {lab_pin.sym} 3000 810 0 1 {name=l185 lab=r1}
C {lab_pin.sym} 3000 780 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 780 0 0 {name=MN1s W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 780 0 0 {name=l187 lab=ck}
C {lab_pin.sym} 3320 750 0 1 {name=l188 lab=r1}
C {lab_pin.sym} 3320 810 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 3320 780 0 1 {name=l190 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3620 780 0 0 {name=MP1r W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3600 780 0 0 {name=l191 lab=holdb}
C {lab_pin.sym} 3640 750 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} 3640 810 0 1 {name=l193 lab=y1}
C {lab_pin.sym} 3640 780 0 1 {name=l194 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3940 780 0 0 {name=MN1q W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 780 0 0 {name=l195 lab=hold}
C {lab_pin.sym} 3960 750 0 1 {name=l196 lab=p1}
C {lab_pin.sym} 3960 810 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 3960 780 0 1 {name=l198 lab=VSS}
T {----------------------------------------} 0 910 0 0 0.3 0.3 {}
T {Flop 2, reset high} 0 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1020 0 0 {name=MP2d W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1020 0 0 {name=l199 lab=p1}
C {lab_pin.sym} 120 990 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 120 1050 0 1 {name=l201 lab=a2}
C {lab_pin.sym} 120 1020 0 1 {name=l202 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 1020 0 0 {name=MP2c W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1020 0 0 {name=l203 lab=ck}
C {lab_pin.sym} 440 990 0 1 {name=l204 lab=a2}
C {lab_pin.sym} 440 1050 0 1 {name=l205 lab=x2}
C {lab_pin.sym} 440 1020 0 1 {name=l206 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 1020 0 0 {name=MN2d W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1020 0 0 {name=l207 lab=p1}
C {lab_pin.sym} 760 990 0 1 {name=l208 lab=x2}
C {lab_pin.sym} 760 1050 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 760 1020 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1020 0 0 {name=MP2p W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1020 0 0 {name=l211 lab=ck}
C {lab_pin.sym} 1080 990 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 1080 1050 0 1 {name=l213 lab=y2}
C {lab_pin.sym} 1080 1020 0 1 {name=l214 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1020 0 0 {name=MN2x W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1020 0 0 {name=l215 lab=x2}
C {lab_pin.sym} 1400 990 0 1 {name=l216 lab=y2}
C {lab_pin.sym} 1400 1050 0 1 {name=l217 lab=m2}
C {lab_pin.sym} 1400 1020 0 1 {name=l218 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1020 0 0 {name=MN2c W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1020 0 0 {name=l219 lab=ck}
C {lab_pin.sym} 1720 990 0 1 {name=l220 lab=m2}
C {lab_pin.sym} 1720 1050 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 1720 1020 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1020 0 0 {name=MP2y W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1020 0 0 {name=l223 lab=y2}
C {lab_pin.sym} 2040 990 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} 2040 1050 0 1 {name=l225 lab=p2}
C {lab_pin.sym} 2040 1020 0 1 {name=l226 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1020 0 0 {name=MN2k W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1020 0 0 {name=l227 lab=ck}
C {lab_pin.sym} 2360 990 0 1 {name=l228 lab=p2}
C {lab_pin.sym} 2360 1050 0 1 {name=l229 lab=k2}
C {lab_pin.sym} 2360 1020 0 1 {name=l230 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2660 1020 0 0 {name=MN2y W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 1020 0 0 {name=l231 lab=y2}
C {lab_pin.sym} 2680 990 0 1 {name=l232 lab=k2}
C {lab_pin.sym} 2680 1050 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 2680 1020 0 1 {name=l234 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1020 0 0 {name=MN2r W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1020 0 0 {name=l235 lab=hold}
C {lab_pin.sym} 3000 990 0 1 {name=l236 lab=y2}
C {lab_pin.sym} 3000 1050 0 1 {name=l237 lab=m2}
C {lab_pin.sym} 3000 1020 0 1 {name=l238 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1020 0 0 {name=MP2r W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 1020 0 0 {name=l239 lab=holdb}
C {lab_pin.sym} 3320 990 0 1 {name=l240 lab=VDD}
C {lab_pin.sym} 3320 1050 0 1 {name=l241 lab=p2}
C {lab_pin.sym} 3320 1020 0 1 {name=l242 lab=VDD}
T {----------------------------------------} 0 1150 0 0 0.3 0.3 {}
T {Flop 3, reset high} 0 1170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1260 0 0 {name=MP3d W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1260 0 0 {name=l243 lab=p2}
C {lab_pin.sym} 120 1230 0 1 {name=l244 lab=VDD}
C {lab_pin.sym} 120 1290 0 1 {name=l245 lab=a3}
C {lab_pin.sym} 120 1260 0 1 {name=l246 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 1260 0 0 {name=MP3c W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1260 0 0 {name=l247 lab=ck}
C {lab_pin.sym} 440 1230 0 1 {name=l248 lab=a3}
C {lab_pin.sym} 440 1290 0 1 {name=l249 lab=x3}
C {lab_pin.sym} 440 1260 0 1 {name=l250 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 1260 0 0 {name=MN3d W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1260 0 0 {name=l251 lab=p2}
C {lab_pin.sym} 760 1230 0 1 {name=l252 lab=x3}
C {lab_pin.sym} 760 1290 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 760 1260 0 1 {name=l254 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1260 0 0 {name=MP3p W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1260 0 0 {name=l255 lab=ck}
C {lab_pin.sym} 1080 1230 0 1 {name=l256 lab=VDD}
C {lab_pin.sym} 1080 1290 0 1 {name=l257 lab=y3}
C {lab_pin.sym} 1080 1260 0 1 {name=l258 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1260 0 0 {name=MN3x W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1260 0 0 {name=l259 lab=x3}
C {lab_pin.sym} 1400 1230 0 1 {name=l260 lab=y3}
C {lab_pin.sym} 1400 1290 0 1 {name=l261 lab=m3}
C {lab_pin.sym} 1400 1260 0 1 {name=l262 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1260 0 0 {name=MN3c W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1260 0 0 {name=l263 lab=ck}
C {lab_pin.sym} 1720 1230 0 1 {name=l264 lab=m3}
C {lab_pin.sym} 1720 1290 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 1720 1260 0 1 {name=l266 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1260 0 0 {name=MP3y W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1260 0 0 {name=l267 lab=y3}
C {lab_pin.sym} 2040 1230 0 1 {name=l268 lab=VDD}
C {lab_pin.sym} 2040 1290 0 1 {name=l269 lab=p3}
C {lab_pin.sym} 2040 1260 0 1 {name=l270 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1260 0 0 {name=MN3k W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1260 0 0 {name=l271 lab=ck}
C {lab_pin.sym} 2360 1230 0 1 {name=l272 lab=p3}
C {lab_pin.sym} 2360 1290 0 1 {name=l273 lab=k3}
C {lab_pin.sym} 2360 1260 0 1 {name=l274 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2660 1260 0 0 {name=MN3y W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 1260 0 0 {name=l275 lab=y3}
C {lab_pin.sym} 2680 1230 0 1 {name=l276 lab=k3}
C {lab_pin.sym} 2680 1290 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 2680 1260 0 1 {name=l278 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1260 0 0 {name=MN3r W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1260 0 0 {name=l279 lab=hold}
C {lab_pin.sym} 3000 1230 0 1 {name=l280 lab=y3}
C {lab_pin.sym} 3000 1290 0 1 {name=l281 lab=m3}
C {lab_pin.sym} 3000 1260 0 1 {name=l282 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1260 0 0 {name=MP3r W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 1260 0 0 {name=l283 lab=holdb}
C {lab_pin.sym} 3320 1230 0 1 {name=l284 lab=VDD}
C {lab_pin.sym} 3320 1290 0 1 {name=l285 lab=p3}
C {lab_pin.sym} 3320 1260 0 1 {name=l286 lab=VDD}
T {----------------------------------------} 0 1390 0 0 0.3 0.3 {}
T {Feedback and length select} 0 1410 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1500 0 0 {name=MNn1a W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1500 0 0 {name=l287 lab=p2}
C {lab_pin.sym} 120 1470 0 1 {name=l288 lab=n1}
C {lab_pin.sym} 120 1530 0 1 {name=l289 lab=xn1}
C {lab_pin.sym} 120 1500 0 1 {name=l290 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1500 0 0 {name=MNn1b W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1500 0 0 {name=l291 lab=odd}
C {lab_pin.sym} 440 1470 0 1 {name=l292 lab=xn1}
C {lab_pin.sym} 440 1530 0 1 {name=l293 lab=VSS}
C {lab_pin.sym} 440 1500 0 1 {name=l294 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 1500 0 0 {name=MPn1a W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1500 0 0 {name=l295 lab=p2}
C {lab_pin.sym} 760 1470 0 1 {name=l296 lab=VDD}
C {lab_pin.sym} 760 1530 0 1 {name=l297 lab=n1}
C {lab_pin.sym} 760 1500 0 1 {name=l298 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1500 0 0 {name=MPn1b W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1500 0 0 {name=l299 lab=odd}
C {lab_pin.sym} 1080 1470 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} 1080 1530 0 1 {name=l301 lab=n1}
C {lab_pin.sym} 1080 1500 0 1 {name=l302 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1500 0 0 {name=MNga W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1500 0 0 {name=l303 lab=n1}
C {lab_pin.sym} 1400 1470 0 1 {name=l304 lab=g}
C {lab_pin.sym} 1400 1530 0 1 {name=l305 lab=xg}
C {lab_pin.sym} 1400 1500 0 1 {name=l306 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1500 0 0 {name=MNgb W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1500 0 0 {name=l307 lab=p3}
C {lab_pin.sym} 1720 1470 0 1 {name=l308 lab=xg}
C {lab_pin.sym} 1720 1530 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 1720 1500 0 1 {name=l310 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1500 0 0 {name=MPga W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1500 0 0 {name=l311 lab=n1}
C {lab_pin.sym} 2040 1470 0 1 {name=l312 lab=VDD}
C {lab_pin.sym} 2040 1530 0 1 {name=l313 lab=g}
C {lab_pin.sym} 2040 1500 0 1 {name=l314 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1500 0 0 {name=MPgb W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1500 0 0 {name=l315 lab=p3}
C {lab_pin.sym} 2360 1470 0 1 {name=l316 lab=VDD}
C {lab_pin.sym} 2360 1530 0 1 {name=l317 lab=g}
C {lab_pin.sym} 2360 1500 0 1 {name=l318 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2660 1500 0 0 {name=MNfb W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 1500 0 0 {name=l319 lab=g}
C {lab_pin.sym} 2680 1470 0 1 {name=l320 lab=gb}
C {lab_pin.sym} 2680 1530 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 2680 1500 0 1 {name=l322 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 1500 0 0 {name=MPfb W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1500 0 0 {name=l323 lab=g}
C {lab_pin.sym} 3000 1470 0 1 {name=l324 lab=VDD}
C {lab_pin.sym} 3000 1530 0 1 {name=l325 lab=gb}
C {lab_pin.sym} 3000 1500 0 1 {name=l326 lab=VDD}
T {N = 5 and 6 skip flop 0. odd adds the second tap for N = 5 and 7.} 1420 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1740 0 0 {name=MNs0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1740 0 0 {name=l327 lab=n_sel[1]}
C {lab_pin.sym} 120 1710 0 1 {name=l328 lab=d1}
C {lab_pin.sym} 120 1770 0 1 {name=l329 lab=p0}
C {lab_pin.sym} 120 1740 0 1 {name=l330 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 1740 0 0 {name=MPs0 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1740 0 0 {name=l331 lab=short}
C {lab_pin.sym} 440 1710 0 1 {name=l332 lab=p0}
C {lab_pin.sym} 440 1770 0 1 {name=l333 lab=d1}
C {lab_pin.sym} 440 1740 0 1 {name=l334 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 1740 0 0 {name=MNs1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1740 0 0 {name=l335 lab=short}
C {lab_pin.sym} 760 1710 0 1 {name=l336 lab=d1}
C {lab_pin.sym} 760 1770 0 1 {name=l337 lab=gb}
C {lab_pin.sym} 760 1740 0 1 {name=l338 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1740 0 0 {name=MPs1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1740 0 0 {name=l339 lab=n_sel[1]}
C {lab_pin.sym} 1080 1710 0 1 {name=l340 lab=gb}
C {lab_pin.sym} 1080 1770 0 1 {name=l341 lab=d1}
C {lab_pin.sym} 1080 1740 0 1 {name=l342 lab=VDD}
T {----------------------------------------} 0 1870 0 0 0.3 0.3 {}
T {Output decode} 0 1890 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1980 0 0 {name=MNoa W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1980 0 0 {name=l343 lab=p1}
C {lab_pin.sym} 120 1950 0 1 {name=l344 lab=div}
C {lab_pin.sym} 120 2010 0 1 {name=l345 lab=VSS}
C {lab_pin.sym} 120 1980 0 1 {name=l346 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1980 0 0 {name=MNob W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1980 0 0 {name=l347 lab=p2}
C {lab_pin.sym} 440 1950 0 1 {name=l348 lab=div}
C {lab_pin.sym} 440 2010 0 1 {name=l349 lab=VSS}
C {lab_pin.sym} 440 1980 0 1 {name=l350 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 1980 0 0 {name=MPoa W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1980 0 0 {name=l351 lab=p1}
C {lab_pin.sym} 760 1950 0 1 {name=l352 lab=xo}
C {lab_pin.sym} 760 2010 0 1 {name=l353 lab=div}
C {lab_pin.sym} 760 1980 0 1 {name=l354 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1980 0 0 {name=MPob W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1980 0 0 {name=l355 lab=p2}
C {lab_pin.sym} 1080 1950 0 1 {name=l356 lab=VDD}
C {lab_pin.sym} 1080 2010 0 1 {name=l357 lab=xo}
C {lab_pin.sym} 1080 1980 0 1 {name=l358 lab=VDD}
