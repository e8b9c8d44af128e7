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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -660 0 0 {name=ML l=2u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -690 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 80 -660 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 120 -630 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 120 -660 0 1 {name=l38 lab=VDD}
T {held off on purpose. M3 and M4 leak about 0.33 nA each at zero vgs at ff and 70 C,
and with a tail much below that the mirror collapses and OUTA falls away from IN.
this device adds about 0.12 nA there and 3 pA at tt; each extra um of width
speeds the ecg pole at ff and 70 C and lifts the ecg edge there by about 17 Hz} 160 -690 0 0 0.2 0.2 {}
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
T {emg only, 18 nA in all at tt} 160 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -660 0 0 {name=MT1 l=1.75u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -690 0 1 {name=lt0s lab=VDD}
C {lab_pin.sym} -320 -660 0 0 {name=lt0g lab=PBR}
C {lab_pin.sym} -280 -630 0 1 {name=lt0d lab=T1}
C {lab_pin.sym} -280 -660 0 1 {name=lt0b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -540 0 0 {name=MT2 l=1.75u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -570 0 1 {name=lt1s lab=T1}
C {lab_pin.sym} -320 -540 0 0 {name=lt1g lab=PBR}
C {lab_pin.sym} -280 -510 0 1 {name=lt1d lab=T2}
C {lab_pin.sym} -280 -540 0 1 {name=lt1b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -420 0 0 {name=MT3 l=1.75u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -450 0 1 {name=lt2s lab=T2}
C {lab_pin.sym} -320 -420 0 0 {name=lt2g lab=PBR}
C {lab_pin.sym} -280 -390 0 1 {name=lt2d lab=T3}
C {lab_pin.sym} -280 -420 0 1 {name=lt2b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MT4 l=1.75u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=lt3s lab=T3}
C {lab_pin.sym} -320 -300 0 0 {name=lt3g lab=PBR}
C {lab_pin.sym} -280 -270 0 1 {name=lt3d lab=TAIL}
C {lab_pin.sym} -280 -300 0 1 {name=lt3b lab=VDD}
T {tail, always on: four devices of the PBR diode's 2 um width in series,
about 0.29 of a unit (0.29 nA in ecg at tt), which sets the ecg pole. a single
narrow device would set its share through its width threshold, which moved
a 0.7 um tail by 1.6 times between ss and ff and widened the ecg edge's spread} -560 -720 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M3 l=32u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l13 lab=D1}
C {lab_pin.sym} -20 40 0 0 {name=l14 lab=D1}
C {lab_pin.sym} 20 70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=M4 l=32u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l17 lab=OUTA}
C {lab_pin.sym} 180 40 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 220 70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 40 0 1 {name=l20 lab=VSS}
T {mirror narrow and long: wider lv NMOS have an Early voltage near 1 V in weak
inversion, and 32 um leaks 0.33 nA at ff and 70 C where 0.3/16 um leaked 0.51 nA;
0.45 um keeps the diode low enough for M1 at VREF - 75 mV in EMG at sf and 70 C} 260 20 0 0 0.2 0.2 {}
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
