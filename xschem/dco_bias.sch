v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_bias.sch   Vgs over R reference for the DCO} 0 -400 0 0 0.5 0.5 {}
T {----------------------------------------} 0 -300 0 0 0.3 0.3 {}
T {Ports} 0 -280 0 0 0.35 0.35 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=en}
C {ipin.sym} 200 -200 0 0 {name=p2 lab=en_dac}
C {opin.sym} 400 -200 0 0 {name=p3 lab=vbn}
C {opin.sym} 600 -200 0 0 {name=p4 lab=vbp}
C {iopin.sym} 800 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1000 -200 0 0 {name=p6 lab=VSS}
T {----------------------------------------} 0 80 0 0 0.3 0.3 {}
T {Reference} 0 100 0 0 0.35 0.35 {}
T {The resistor current is Vgs of Mref over R. Mref runs below its zero-TC current density, so the current falls about 10 % from -40 to 125 C} 0 130 0 0 0.25 0.25 {}
T {as R rises and Vgs falls. That cancels the ring, which speeds up when hot at a fixed current. Long channels keep supply pushing low.} 0 155 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 60 790 0 0 {name=R1 W=0.35 L=57.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 760 0 1 {name=l1 lab=x}
C {lab_pin.sym} 60 820 0 1 {name=l2 lab=r1}
C {lab_pin.sym} 40 790 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 790 0 0 {name=R2 W=0.35 L=57.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 760 0 1 {name=l4 lab=r1}
C {lab_pin.sym} 260 820 0 1 {name=l5 lab=r2}
C {lab_pin.sym} 240 790 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 790 0 0 {name=R3 W=0.35 L=57.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 760 0 1 {name=l7 lab=r2}
C {lab_pin.sym} 460 820 0 1 {name=l8 lab=r3}
C {lab_pin.sym} 440 790 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 790 0 0 {name=R4 W=0.35 L=57.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 760 0 1 {name=l10 lab=r3}
C {lab_pin.sym} 660 820 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 640 790 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 570 0 0 {name=Mref W=1.4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=l13 lab=y}
C {lab_pin.sym} -20 570 0 0 {name=l14 lab=x}
C {lab_pin.sym} 20 600 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 570 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 570 0 0 {name=Mfollow W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 540 0 1 {name=l17 lab=z}
C {lab_pin.sym} 240 570 0 0 {name=l18 lab=y}
C {lab_pin.sym} 280 600 0 1 {name=l19 lab=x}
C {lab_pin.sym} 280 570 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 350 0 0 {name=Mmirror_in W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 350 0 0 {name=l22 lab=z}
C {lab_pin.sym} 20 380 0 1 {name=l23 lab=y}
C {lab_pin.sym} 20 350 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 350 0 0 {name=Mmirror_diode W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 320 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 240 350 0 0 {name=l26 lab=z}
C {lab_pin.sym} 280 380 0 1 {name=l27 lab=z}
C {lab_pin.sym} 280 350 0 1 {name=l28 lab=VDD}
T {----------------------------------------} 1000 80 0 0 0.3 0.3 {}
T {Start-up and power-down} 1000 100 0 0 0.35 0.35 {}
T {Mkick pulls z low until x rises. It is long and weak so that it cannot hold z low against the loop.} 1000 130 0 0 0.25 0.25 {}
T {Mstart_sense is a regular device at 0.5 um, 8 um wide, so that it holds start low where x is lowest, ff with high R at -40 C.} 1000 155 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 350 0 0 {name=Mstart_load W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 980 350 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1020 380 0 1 {name=l31 lab=start}
C {lab_pin.sym} 1020 350 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 570 0 0 {name=Mstart_sense W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 540 0 1 {name=l33 lab=start}
C {lab_pin.sym} 980 570 0 0 {name=l34 lab=x}
C {lab_pin.sym} 1020 600 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 570 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 350 0 0 {name=Mkick W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 320 0 1 {name=l37 lab=z}
C {lab_pin.sym} 1240 350 0 0 {name=l38 lab=start}
C {lab_pin.sym} 1280 380 0 1 {name=l39 lab=kick}
C {lab_pin.sym} 1280 350 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 570 0 0 {name=Mkick_en W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 540 0 1 {name=l41 lab=kick}
C {lab_pin.sym} 1240 570 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1280 600 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1280 570 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1520 350 0 0 {name=Moff_z W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 320 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1500 350 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1540 380 0 1 {name=l47 lab=z}
C {lab_pin.sym} 1540 350 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1520 570 0 0 {name=Moff_y W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 540 0 1 {name=l49 lab=y}
C {lab_pin.sym} 1500 570 0 0 {name=l50 lab=en_b}
C {lab_pin.sym} 1540 600 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1540 570 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1780 350 0 0 {name=Men_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 320 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1760 350 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1800 380 0 1 {name=l55 lab=en_b}
C {lab_pin.sym} 1800 350 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1780 570 0 0 {name=Men_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 540 0 1 {name=l57 lab=en_b}
C {lab_pin.sym} 1760 570 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1800 600 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1800 570 0 1 {name=l60 lab=VSS}
T {----------------------------------------} 0 1000 0 0 0.3 0.3 {}
T {DAC leg, 20 uA} 0 1020 0 0 0.35 0.35 {}
T {vbn and vbp diodes share finger geometry with the base legs and the DAC feed in dco_core.} 0 1050 0 0 0.25 0.25 {}
T {en_dac = 0 opens the leg, pulls the vbn diode to VSS and vbp to VDD, and dco_core opens its base legs, which stops the ring and the DAC.} 0 1075 0 0 0.25 0.25 {}
T {vbn itself floats on its filter in standby and keeps its charge, so the ring restarts at its own frequency.} 0 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1250 0 0 {name=Mout W=24 L=2 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 1250 0 0 {name=l62 lab=z}
C {lab_pin.sym} 20 1280 0 1 {name=l63 lab=out}
C {lab_pin.sym} 20 1250 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1470 0 0 {name=Mout_switch W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1440 0 1 {name=l65 lab=out}
C {lab_pin.sym} -20 1470 0 0 {name=l66 lab=en_dac_b}
C {lab_pin.sym} 20 1500 0 1 {name=l67 lab=vbn_diode}
C {lab_pin.sym} 20 1470 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1690 0 0 {name=Mvbn_diode W=15.6 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1660 0 1 {name=l69 lab=vbn_diode}
C {lab_pin.sym} -20 1690 0 0 {name=l70 lab=vbn_diode}
C {lab_pin.sym} 20 1720 0 1 {name=l71 lab=diode_deg}
C {lab_pin.sym} 20 1690 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1690 0 0 {name=Mvbp_sink W=15.6 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1660 0 1 {name=l73 lab=vbp}
C {lab_pin.sym} 240 1690 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 280 1720 0 1 {name=l75 lab=sink_deg}
C {lab_pin.sym} 280 1690 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 1470 0 0 {name=Mvbp_diode W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1440 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 240 1470 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 280 1500 0 1 {name=l79 lab=vbp}
C {lab_pin.sym} 280 1470 0 1 {name=l80 lab=VDD}
T {Msupply adds about 5 % that rises with the supply, because at a fixed current the ring slows at high supply.} 520 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1250 0 0 {name=Msupply1 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1220 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 500 1250 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 540 1280 0 1 {name=l83 lab=supply1}
C {lab_pin.sym} 540 1250 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 1470 0 0 {name=Msupply2 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1440 0 1 {name=l85 lab=supply1}
C {lab_pin.sym} 500 1470 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 540 1500 0 1 {name=l87 lab=out}
C {lab_pin.sym} 540 1470 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 1250 0 0 {name=Mhold_vbp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1220 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 760 1250 0 0 {name=l90 lab=en_dac}
C {lab_pin.sym} 800 1280 0 1 {name=l91 lab=vbp}
C {lab_pin.sym} 800 1250 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 1470 0 0 {name=Mhold_vbn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1440 0 1 {name=l93 lab=vbn_diode}
C {lab_pin.sym} 760 1470 0 0 {name=l94 lab=en_dac_b}
C {lab_pin.sym} 800 1500 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 800 1470 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1250 0 0 {name=Mdac_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1220 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1020 1250 0 0 {name=l98 lab=en_dac}
C {lab_pin.sym} 1060 1280 0 1 {name=l99 lab=en_dac_b}
C {lab_pin.sym} 1060 1250 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1470 0 0 {name=Mdac_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1440 0 1 {name=l101 lab=en_dac_b}
C {lab_pin.sym} 1020 1470 0 0 {name=l102 lab=en_dac}
C {lab_pin.sym} 1060 1500 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1060 1470 0 1 {name=l104 lab=VSS}
T {----------------------------------------} 1600 1000 0 0 0.3 0.3 {}
T {Wire estimates} 1600 1020 0 0 0.35 0.35 {}
C {capa.sym} 1600 1200 0 0 {name=cw_x value=1f}
C {lab_pin.sym} 1600 1170 0 1 {name=l105 lab=x}
C {lab_pin.sym} 1600 1230 0 1 {name=l106 lab=VSS}
T {wire estimate} 1620 1190 0 0 0.2 0.2 {}
C {capa.sym} 1860 1200 0 0 {name=cw_y value=1f}
C {lab_pin.sym} 1860 1170 0 1 {name=l107 lab=y}
C {lab_pin.sym} 1860 1230 0 1 {name=l108 lab=VSS}
T {wire estimate} 1880 1190 0 0 0.2 0.2 {}
C {capa.sym} 2120 1200 0 0 {name=cw_z value=2f}
C {lab_pin.sym} 2120 1170 0 1 {name=l109 lab=z}
C {lab_pin.sym} 2120 1230 0 1 {name=l110 lab=VSS}
T {wire estimate} 2140 1190 0 0 0.2 0.2 {}
C {capa.sym} 1600 1360 0 0 {name=cw_out value=1f}
C {lab_pin.sym} 1600 1330 0 1 {name=l111 lab=out}
C {lab_pin.sym} 1600 1390 0 1 {name=l112 lab=VSS}
T {wire estimate} 1620 1350 0 0 0.2 0.2 {}
C {capa.sym} 1860 1360 0 0 {name=cw_vbn value=3f}
C {lab_pin.sym} 1860 1330 0 1 {name=l113 lab=vbn}
C {lab_pin.sym} 1860 1390 0 1 {name=l114 lab=VSS}
T {wire estimate} 1880 1350 0 0 0.2 0.2 {}
C {capa.sym} 2120 1360 0 0 {name=cw_vbp value=3f}
C {lab_pin.sym} 2120 1330 0 1 {name=l115 lab=vbp}
C {lab_pin.sym} 2120 1390 0 1 {name=l116 lab=VSS}
T {wire estimate} 2140 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1910 0 0 {name=Mdiode_src W=15.6 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1880 0 1 {name=l117 lab=diode_src}
C {lab_pin.sym} -20 1910 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 20 1940 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 1910 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1910 0 0 {name=Msink_src W=15.6 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1880 0 1 {name=l155 lab=sink_src}
C {lab_pin.sym} 240 1910 0 0 {name=l156 lab=en_dac}
C {lab_pin.sym} 280 1940 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 280 1910 0 1 {name=l158 lab=VSS}
T {Mdiode_src is always on. It matches the base legs' source switches in dco_core, same width per ampere and finger, so the mirror ratio holds.} 0 1990 0 0 0.25 0.25 {}
T {Msink_src is the same switch on the vbp sink, which stays biased from the held vbn in standby and must open there.} 0 2015 0 0 0.25 0.25 {}
T {----------------------------------------} 0 2100 0 0 0.3 0.3 {}
T {vbn filter} 0 2120 0 0 0.35 0.35 {}
T {Rfilter, with the diode and the switches behind it, and the line's capacitance (Cfilter, the two base legs' gates in dco_core and the wire) put a pole near 64 kHz at tt,} 0 2150 0 0 0.25 0.25 {}
T {well below the loop's 4.5 MHz, so the diode's and the leg's noise reach the ring tails some 35 dB down there.} 0 2175 0 0 0.25 0.25 {}
T {Rfilter carries no DC, so vbn keeps the diode's voltage. The time constant is 2.5 us at tt and 4.2 us at ss, -40 C, with high R and C, so a cold start waits 61 us for vbn.} 0 2200 0 0 0.25 0.25 {}
T {Mfilter_en opens the path as en_dac falls, and Mfilter_late closes it only once late_b has fallen, 65 to 100 ns after en_dac rises,} 0 2225 0 0 0.25 0.25 {}
T {by which time the diode has settled within 1 mV; the leg's drain dumps its charge on the diode at the exit, and a path closed at 25 ns moved vbn by 0.15 mV.} 0 2250 0 0 0.25 0.25 {}
T {Both switches must pass the line's 0.9 V with 1.71 V on the gate at -40 C. Two nfet_01v8 of 0.42/0.15 there were 10.8 Mohm, and the line took 60 us.} 0 2275 0 0 0.25 0.25 {}
T {Mfilter_en is 0.35 um long, near the least threshold of the nfet_01v8 family. Mfilter_late is a p switch whose drain on the line is the inner diffusion of two fingers.} 0 2300 0 0 0.25 0.25 {}
T {In standby at 125 C that junction leaks 0.84 pA into the line, against 7 to 10 pA out of it through an n switch's drain. Cfilter is large for that leak: 100 ms of standby at ss_hot moves the ring 0.5 %.} 0 2325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=Mfilter_en W=1.68 L=0.35 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l121 lab=vbn_diode}
C {lab_pin.sym} -20 2400 0 0 {name=l122 lab=en_dac}
C {lab_pin.sym} 20 2430 0 1 {name=l123 lab=filter_mid}
C {lab_pin.sym} 20 2400 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2400 0 0 {name=Mfilter_late W=3 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2370 0 1 {name=l125 lab=filter_mid}
C {lab_pin.sym} 240 2400 0 0 {name=l126 lab=late_b}
C {lab_pin.sym} 280 2430 0 1 {name=l127 lab=filter_in}
C {lab_pin.sym} 280 2400 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 520 2400 0 0 {name=Rfilter W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2370 0 1 {name=l129 lab=filter_in}
C {lab_pin.sym} 520 2430 0 1 {name=l130 lab=vbn}
C {lab_pin.sym} 500 2400 0 0 {name=l131 lab=VSS}
T {47 kOhm} 540 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2400 0 0 {name=Cfilter[7:0] model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 2370 0 1 {name=l132 lab=vbn}
C {lab_pin.sym} 780 2430 0 1 {name=l133 lab=VSS}
T {8 x 3.2 pF} 800 2390 0 0 0.2 0.2 {}
T {Delay} 0 2520 0 0 0.3 0.3 {}
T {Rdelay and Cdelay delay en_dac by about 70 ns into a plain inverter, whose output late_b drives Mfilter_late. The slow input edge costs only a short crowbar current.} 0 2550 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 2700 0 0 {name=Rdelay W=0.35 L=107 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2670 0 1 {name=l134 lab=en_dac}
C {lab_pin.sym} 0 2730 0 1 {name=l135 lab=delay}
C {lab_pin.sym} -20 2700 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2700 0 0 {name=Cdelay model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 2670 0 1 {name=l137 lab=delay}
C {lab_pin.sym} 260 2730 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 2650 0 0 {name=Mlate_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2620 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 500 2650 0 0 {name=l140 lab=delay}
C {lab_pin.sym} 540 2680 0 1 {name=l141 lab=late_b}
C {lab_pin.sym} 540 2650 0 1 {name=l142 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 2800 0 0 {name=Mlate_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2770 0 1 {name=l143 lab=late_b}
C {lab_pin.sym} 500 2800 0 0 {name=l144 lab=delay}
C {lab_pin.sym} 540 2830 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 540 2800 0 1 {name=l146 lab=VSS}
C {capa.sym} 2120 1520 0 0 {name=cw_vbn_diode value=2f}
C {lab_pin.sym} 2120 1490 0 1 {name=l147 lab=vbn_diode}
C {lab_pin.sym} 2120 1550 0 1 {name=l148 lab=VSS}
T {wire estimate} 2140 1510 0 0 0.2 0.2 {}
C {capa.sym} 1600 1520 0 0 {name=cw_filter_in value=3f}
C {lab_pin.sym} 1600 1490 0 1 {name=l149 lab=filter_in}
C {lab_pin.sym} 1600 1550 0 1 {name=l150 lab=VSS}
T {wire estimate} 1620 1510 0 0 0.2 0.2 {}
C {capa.sym} 1860 1520 0 0 {name=cw_late_b value=1f}
C {lab_pin.sym} 1860 1490 0 1 {name=l151 lab=late_b}
C {lab_pin.sym} 1860 1550 0 1 {name=l152 lab=VSS}
T {wire estimate} 1880 1510 0 0 0.2 0.2 {}
C {capa.sym} 1600 1680 0 0 {name=cw_sink_src value=1f}
C {lab_pin.sym} 1600 1650 0 1 {name=l153 lab=sink_src}
C {lab_pin.sym} 1600 1710 0 1 {name=l154 lab=VSS}
T {wire estimate} 1620 1670 0 0 0.2 0.2 {}
C {capa.sym} 1860 1680 0 0 {name=cw_diode_src value=1f}
C {lab_pin.sym} 1860 1650 0 1 {name=l159 lab=diode_src}
C {lab_pin.sym} 1860 1710 0 1 {name=l160 lab=VSS}
T {wire estimate} 1880 1670 0 0 0.2 0.2 {}
T {Rdiode_deg and Rsink_deg match the base legs' degeneration in dco_core, same width, inverse current ratio (11.1 at tt, set on the operating point).} 0 3000 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 3100 0 0 {name=Rdiode_deg W=1 L=57.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3070 0 1 {name=l161 lab=diode_deg}
C {lab_pin.sym} 0 3130 0 1 {name=l162 lab=diode_src}
C {lab_pin.sym} -20 3100 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 3100 0 0 {name=Rsink_deg W=1 L=56.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 3070 0 1 {name=l164 lab=sink_deg}
C {lab_pin.sym} 260 3130 0 1 {name=l165 lab=sink_src}
C {lab_pin.sym} 240 3100 0 0 {name=l166 lab=VSS}
C {capa.sym} 2120 1680 0 0 {name=cw_diode_deg value=1f}
C {lab_pin.sym} 2120 1650 0 1 {name=l167 lab=diode_deg}
C {lab_pin.sym} 2120 1710 0 1 {name=l168 lab=VSS}
T {wire estimate} 2140 1670 0 0 0.2 0.2 {}
C {capa.sym} 2380 1680 0 0 {name=cw_sink_deg value=1f}
C {lab_pin.sym} 2380 1650 0 1 {name=l169 lab=sink_deg}
C {lab_pin.sym} 2380 1710 0 1 {name=l170 lab=VSS}
T {wire estimate} 2400 1670 0 0 0.2 0.2 {}
C {capa.sym} 2380 1520 0 0 {name=cw_filter_mid value=1f}
C {lab_pin.sym} 2380 1490 0 1 {name=l171 lab=filter_mid}
C {lab_pin.sym} 2380 1550 0 1 {name=l172 lab=VSS}
T {wire estimate} 2400 1510 0 0 0.2 0.2 {}
C {capa.sym} 2380 1360 0 0 {name=cw_delay value=1f}
C {lab_pin.sym} 2380 1330 0 1 {name=l173 lab=delay}
C {lab_pin.sym} 2380 1390 0 1 {name=l174 lab=VSS}
T {wire estimate} 2400 1350 0 0 0.2 0.2 {}
