v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {EPFP input stage} -40 -560 0 0 0.4 0.4 {}
T {aux amplifier and servo correction} 1760 -560 0 0 0.4 0.4 {}
T {folded cascode output} -40 440 0 0 0.4 0.4 {}
T {cascode bias} 1760 440 0 0 0.4 0.4 {}
T {input wells and estimated wire loads} 3300 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=AP}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=AN}
C {opin.sym} -360 -340 0 0 {name=p5 lab=OTAO}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VREF}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=PBR}
C {ipin.sym} -400 -220 0 0 {name=p8 lab=NBR}
C {ipin.sym} -400 -180 0 0 {name=p9 lab=NBF}
C {ipin.sym} -400 -140 0 0 {name=p10 lab=PBF}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=EMG}
C {ipin.sym} -400 -60 0 0 {name=p12 lab=SERVOP}
C {ipin.sym} -400 -20 0 0 {name=p13 lab=SERVON}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -460 0 0 {name=MT l=2u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l1 lab=T}
C {lab_pin.sym} 280 -460 0 0 {name=l2 lab=PBR}
C {lab_pin.sym} 320 -490 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 -460 0 1 {name=l4 lab=VDD}
T {2 Ib, 24 PBR units} 360 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M1 l=0.5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l5 lab=X1}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=Y2}
C {lab_pin.sym} 120 -330 0 1 {name=l7 lab=T}
C {lab_pin.sym} 120 -300 0 1 {name=l8 lab=AN}
T {wider than M3, so that its forward-biased source holds the well near X and the well leaks less} 160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M2 l=0.5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l9 lab=X2}
C {lab_pin.sym} 480 -300 0 0 {name=l10 lab=Y1}
C {lab_pin.sym} 520 -330 0 1 {name=l11 lab=T}
C {lab_pin.sym} 520 -300 0 1 {name=l12 lab=AP}
T {matches M1} 560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -140 0 0 {name=M3 l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 1 {name=l13 lab=F1}
C {lab_pin.sym} 80 -140 0 0 {name=l14 lab=VG1}
C {lab_pin.sym} 120 -170 0 1 {name=l15 lab=X1}
C {lab_pin.sym} 120 -140 0 1 {name=l16 lab=AP}
T {60 um: each um of its drain in the well adds about 10 pS at 70 C; W/L 120 for the slow_cold window} 160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -140 0 0 {name=M4 l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l17 lab=F2}
C {lab_pin.sym} 480 -140 0 0 {name=l18 lab=VG2}
C {lab_pin.sym} 520 -170 0 1 {name=l19 lab=X2}
C {lab_pin.sym} 520 -140 0 1 {name=l20 lab=AN}
T {matches M3} 560 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MS1 l=1u w=45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l22 lab=X1}
C {lab_pin.sym} 120 130 0 1 {name=l23 lab=Y1}
C {lab_pin.sym} 120 100 0 1 {name=l24 lab=VSS}
T {Vgs sets Vsd(M1) near 5 UT, body effect gives a near 0.86} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MS2 l=1u w=45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l26 lab=X2}
C {lab_pin.sym} 520 130 0 1 {name=l27 lab=Y2}
C {lab_pin.sym} 520 100 0 1 {name=l28 lab=VSS}
T {matches MS1} 560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=MIS1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l29 lab=Y1}
C {lab_pin.sym} 80 260 0 0 {name=l30 lab=NBR}
C {lab_pin.sym} 120 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 120 260 0 1 {name=l32 lab=VSS}
T {If, 1 NBR unit and 3 NBF units: 4 nA ECG, 13 nA EMG, so the EMG step of Vgs(MS) keeps the tail above 4 UT} 160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=MIS1F l=8u w=1.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l33 lab=Y1}
C {lab_pin.sym} 80 340 0 0 {name=l34 lab=NBF}
C {lab_pin.sym} 120 370 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 120 340 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MIS2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l37 lab=Y2}
C {lab_pin.sym} 480 260 0 0 {name=l38 lab=NBR}
C {lab_pin.sym} 520 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 260 0 1 {name=l40 lab=VSS}
T {matches MIS1} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 340 0 0 {name=MIS2F l=8u w=1.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 310 0 1 {name=l41 lab=Y2}
C {lab_pin.sym} 480 340 0 0 {name=l42 lab=NBF}
C {lab_pin.sym} 520 370 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 520 340 0 1 {name=l44 lab=VSS}
T {matches MIS1F} 560 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -460 0 0 {name=M5A l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l45 lab=VG1}
C {lab_pin.sym} 1780 -460 0 0 {name=l46 lab=VG1}
C {lab_pin.sym} 1820 -490 0 1 {name=l47 lab=VREF}
C {lab_pin.sym} 1820 -460 0 1 {name=l48 lab=AN}
T {unit left on in EMG, near M3 density at 6 nA} 1860 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M5B l=0.5u w=27u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 1 {name=l49 lab=VG1}
C {lab_pin.sym} 1780 -300 0 0 {name=l50 lab=VG1}
C {lab_pin.sym} 1820 -330 0 1 {name=l51 lab=S5}
C {lab_pin.sym} 1820 -300 0 1 {name=l52 lab=AN}
T {nine units, on in ECG only} 1860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -140 0 0 {name=SW5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 1 {name=l53 lab=S5}
C {lab_pin.sym} 1780 -140 0 0 {name=l54 lab=EMG}
C {lab_pin.sym} 1820 -170 0 1 {name=l55 lab=VREF}
C {lab_pin.sym} 1820 -140 0 1 {name=l56 lab=VREF}
T {under 1 mV drop at 11 nA} 1860 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -460 0 0 {name=M6A l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -430 0 1 {name=l57 lab=VG2}
C {lab_pin.sym} 2280 -460 0 0 {name=l58 lab=VG2}
C {lab_pin.sym} 2320 -490 0 1 {name=l59 lab=VREF}
C {lab_pin.sym} 2320 -460 0 1 {name=l60 lab=AP}
T {matches M5A} 2360 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=M6B l=0.5u w=27u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -270 0 1 {name=l61 lab=VG2}
C {lab_pin.sym} 2280 -300 0 0 {name=l62 lab=VG2}
C {lab_pin.sym} 2320 -330 0 1 {name=l63 lab=S6}
C {lab_pin.sym} 2320 -300 0 1 {name=l64 lab=AP}
T {matches M5B} 2360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -140 0 0 {name=SW6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -110 0 1 {name=l65 lab=S6}
C {lab_pin.sym} 2280 -140 0 0 {name=l66 lab=EMG}
C {lab_pin.sym} 2320 -170 0 1 {name=l67 lab=VREF}
C {lab_pin.sym} 2320 -140 0 1 {name=l68 lab=VREF}
T {matches SW5} 2360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 20 0 0 {name=M7 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -10 0 1 {name=l69 lab=VG1}
C {lab_pin.sym} 1780 20 0 0 {name=l70 lab=NBF}
C {lab_pin.sym} 1820 50 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1820 20 0 1 {name=l72 lab=VSS}
T {fixed part of Ia, 1 NBF unit, long for flicker} 1860 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 20 0 0 {name=M8 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -10 0 1 {name=l73 lab=VG2}
C {lab_pin.sym} 2280 20 0 0 {name=l74 lab=NBF}
C {lab_pin.sym} 2320 50 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2320 20 0 1 {name=l76 lab=VSS}
T {matches M7} 2360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 180 0 0 {name=MQM1 l=16u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 150 0 1 {name=l77 lab=VG1}
C {lab_pin.sym} 1780 180 0 0 {name=l78 lab=QD1}
C {lab_pin.sym} 1820 210 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1820 180 0 1 {name=l80 lab=VSS}
T {steered part of Ia, five times the correction pair's share; 16 um long, since 32 um left it in triode at slow_cold} 1860 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 180 0 0 {name=MQM2 l=16u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 150 0 1 {name=l81 lab=VG2}
C {lab_pin.sym} 2280 180 0 0 {name=l82 lab=QD2}
C {lab_pin.sym} 2320 210 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2320 180 0 1 {name=l84 lab=VSS}
T {matches MQM1} 2360 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 340 0 0 {name=MQD1 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 310 0 1 {name=l85 lab=QD1}
C {lab_pin.sym} 1780 340 0 0 {name=l86 lab=QD1}
C {lab_pin.sym} 1820 370 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1820 340 0 1 {name=l88 lab=VSS}
T {mirror input, 1 nA, long for flicker} 1860 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 340 0 0 {name=MQD2 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 310 0 1 {name=l89 lab=QD2}
C {lab_pin.sym} 2280 340 0 0 {name=l90 lab=QD2}
C {lab_pin.sym} 2320 370 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2320 340 0 1 {name=l92 lab=VSS}
T {matches MQD1} 2360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 180 0 0 {name=MQ1 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 210 0 1 {name=l93 lab=QD1}
C {lab_pin.sym} 2780 180 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 2820 150 0 1 {name=l95 lab=QS}
C {lab_pin.sym} 2820 180 0 1 {name=l96 lab=SERVOP}
T {bulk-driven in its own well on SERVOP: the bulk's low gain spreads the input range about fivefold; 64 um2 for flicker} 2860 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 180 0 0 {name=MQ2 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 210 0 1 {name=l97 lab=QD2}
C {lab_pin.sym} 3080 180 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 3120 150 0 1 {name=l99 lab=QS}
C {lab_pin.sym} 3120 180 0 1 {name=l100 lab=SERVON}
T {matches MQ1, own well on SERVON} 3160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 20 0 0 {name=MQT l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 50 0 1 {name=l101 lab=QS}
C {lab_pin.sym} 2930 20 0 0 {name=l102 lab=PBF}
C {lab_pin.sym} 2970 -10 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2970 20 0 1 {name=l104 lab=VDD}
T {2 PBF units, taken from the aux budget} 3010 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MF1 l=8u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l105 lab=F1}
C {lab_pin.sym} 80 900 0 0 {name=l106 lab=NBR}
C {lab_pin.sym} 120 930 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 120 900 0 1 {name=l108 lab=VSS}
T {Ib + Io with Io = Ib, 24 NBR units, so that no branch outgrows its sink and latches the pair} 160 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1060 0 0 {name=MF2 l=8u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1030 0 1 {name=l109 lab=F2}
C {lab_pin.sym} 480 1060 0 0 {name=l110 lab=NBR}
C {lab_pin.sym} 520 1090 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 520 1060 0 1 {name=l112 lab=VSS}
T {matches MF1} 560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 740 0 0 {name=MC1 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l113 lab=OTAO}
C {lab_pin.sym} 80 740 0 0 {name=l114 lab=VCN}
C {lab_pin.sym} 120 770 0 1 {name=l115 lab=F1}
C {lab_pin.sym} 120 740 0 1 {name=l116 lab=VSS}
T {2 um for output resistance, density against MBN leaves F near 3.6 UT at tt} 160 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MC2 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l117 lab=PG}
C {lab_pin.sym} 480 900 0 0 {name=l118 lab=VCN}
C {lab_pin.sym} 520 930 0 1 {name=l119 lab=F2}
C {lab_pin.sym} 520 900 0 1 {name=l120 lab=VSS}
T {matches MC1} 560 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 580 0 0 {name=MPC1 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l121 lab=OTAO}
C {lab_pin.sym} 80 580 0 0 {name=l122 lab=VCP}
C {lab_pin.sym} 120 550 0 1 {name=l123 lab=E1}
C {lab_pin.sym} 120 580 0 1 {name=l124 lab=VDD}
T {2 um for output resistance, low density against MBP sets the mirror Vsd} 160 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 740 0 0 {name=MPC2 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l125 lab=PG}
C {lab_pin.sym} 480 740 0 0 {name=l126 lab=VCP}
C {lab_pin.sym} 520 710 0 1 {name=l127 lab=E2}
C {lab_pin.sym} 520 740 0 1 {name=l128 lab=VDD}
T {matches MPC1} 560 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=MP1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l129 lab=E1}
C {lab_pin.sym} 80 480 0 0 {name=l130 lab=PG}
C {lab_pin.sym} 120 450 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 120 480 0 1 {name=l132 lab=VDD}
T {mirror output, long for output resistance} 160 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 580 0 0 {name=MP2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l133 lab=E2}
C {lab_pin.sym} 480 580 0 0 {name=l134 lab=PG}
C {lab_pin.sym} 520 550 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 520 580 0 1 {name=l136 lab=VDD}
T {matches MP1} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 740 0 0 {name=MBN l=6u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 710 0 1 {name=l137 lab=VCN}
C {lab_pin.sym} 1780 740 0 0 {name=l138 lab=VCN}
C {lab_pin.sym} 1820 770 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1820 740 0 1 {name=l140 lab=VSS}
T {about 60 times the density of MC1, so that F keeps 3 UT at 70 C in ECG} 1860 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 580 0 0 {name=MBNS l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l141 lab=VCN}
C {lab_pin.sym} 1780 580 0 0 {name=l142 lab=PBR}
C {lab_pin.sym} 1820 550 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1820 580 0 1 {name=l144 lab=VDD}
T {1 PBR unit} 1860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 580 0 0 {name=MBP l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 610 0 1 {name=l145 lab=VCP}
C {lab_pin.sym} 2280 580 0 0 {name=l146 lab=VCP}
C {lab_pin.sym} 2320 550 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 2320 580 0 1 {name=l148 lab=VDD}
T {about 55 times the density of MPC1} 2360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 740 0 0 {name=MBPS l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 710 0 1 {name=l149 lab=VCP}
C {lab_pin.sym} 2280 740 0 0 {name=l150 lab=NBR}
C {lab_pin.sym} 2320 770 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2320 740 0 1 {name=l152 lab=VSS}
T {1 NBR unit} 2360 720 0 0 0.2 0.2 {}
T {The input wells' junction to the substrate is no device that Magic extracts: it is carried beside the core, sized to the drawn wells, by exg_wells.
Wire loads come from the extracted core; this schematic has none.} 3300 -400 0 0 0.3 0.3 {}
