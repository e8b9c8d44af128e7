v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=IN}
C {ipin.sym} -700 -180 0 0 {name=p4 lab=FB}
C {opin.sym} -660 -140 0 0 {name=p5 lab=OUTA}
C {opin.sym} -660 -100 0 0 {name=p6 lab=OUT}
C {ipin.sym} -700 -60 0 0 {name=p7 lab=PBR}
C {ipin.sym} -700 -20 0 0 {name=p8 lab=ECG}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -660 0 0 {name=ML l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -690 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 80 -660 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 120 -630 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 120 -660 0 1 {name=l38 lab=VDD}
T {held off on purpose. M3 and M4 carry about 0.5 nA at zero vgs at ff and 70 C,
and with less tail current than that the mirror collapses and OUTA falls away from IN.
the off current of this device (about 0.3 nA there, 9 pA at tt) lifts the ecg tail above
that floor; twice this width halved the ecg time constant at 70 C and put the ecg edge
at 457 Hz. 4 um fingers, because wider single fingers leak less per um} 160 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -540 0 0 {name=MS l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -570 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 80 -540 0 0 {name=l28 lab=ECG}
C {lab_pin.sym} 120 -510 0 1 {name=l29 lab=SW}
C {lab_pin.sym} 120 -540 0 1 {name=l30 lab=VDD}
T {switch, on in emg. 1/2 drops about 1 mV there and leaks 50 pA into the ecg tail at 70 C} 160 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=ME l=2u w=2.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -450 0 1 {name=l31 lab=SW}
C {lab_pin.sym} 80 -420 0 0 {name=l32 lab=PBR}
C {lab_pin.sym} 120 -390 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 120 -420 0 1 {name=l34 lab=VDD}
T {four fingers like MT, emg only, 19 nA in all at tt} 160 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MT l=2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=PBR}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDD}
T {tail, always on. 0.4 nA in ecg gives a closed-loop time constant
near 250 us into the 2 pF load, which holds the ecg edge down} 160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M1 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=D1}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=IN}
T {input in its own well, gate tied to the well (IN):
the tail then follows the input at about 6 UT,
so the source to well junction stays forward-biased
by only that much at 70 C, and gm + gmb sets the pole;
width keeps the tail under VDD - 3 UT at VREF + 75 mV} -380 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 180 -140 0 0 {name=l10 lab=FB}
C {lab_pin.sym} 220 -110 0 1 {name=l11 lab=OUTA}
C {lab_pin.sym} 220 -140 0 1 {name=l12 lab=FB}
T {matched to M1, gate and well on FB} 260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M3 l=16u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l13 lab=D1}
C {lab_pin.sym} -20 40 0 0 {name=l14 lab=D1}
C {lab_pin.sym} 20 70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=M4 l=16u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l17 lab=OUTA}
C {lab_pin.sym} 180 40 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 220 70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 40 0 1 {name=l20 lab=VSS}
T {mirror narrow and long: wider lv NMOS have an Early
voltage near 1 V in weak inversion; 0.3 um keeps the diode
low enough for M1 at VREF - 75 mV in EMG at slow_cold} 260 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -120 0 0 {name=R1 w=1u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -150 0 1 {name=l21 lab=OUTA}
C {lab_pin.sym} 500 -90 0 1 {name=l22 lab=OUT}
T {about 20 kohm, isolates OUTA from the ADC sampling kick} 520 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 40 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 10 0 1 {name=l23 lab=IN}
C {lab_pin.sym} 500 70 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 620 40 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=l25 lab=FB}
C {lab_pin.sym} 620 70 0 1 {name=l26 lab=VSS}
T {n-well to substrate of the M1 and M2 wells, estimated} 660 30 0 0 0.2 0.2 {}
