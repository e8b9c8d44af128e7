v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=OTAO}
C {ipin.sym} -700 -180 0 0 {name=p4 lab=VREF}
C {opin.sym} -660 -140 0 0 {name=p5 lab=SERVOP}
C {opin.sym} -660 -100 0 0 {name=p6 lab=SERVON}
C {ipin.sym} -700 -60 0 0 {name=p7 lab=PBF}
T {SERVOP - SERVON falls while OTAO sits above VREF, and their mean is held at VREF} -700 -20 0 0 0.2 0.2 {}
T {integrator resistors and capacitors} -40 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MRP1 l=2.7u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l1 lab=OTAO}
C {lab_pin.sym} -20 -480 0 0 {name=l2 lab=OTAO}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=RMP}
C {lab_pin.sym} 20 -480 0 1 {name=l4 lab=VREF}
T {R_s with MRP2, about 3.5 Tohm at 27 C, so that the loop crosses at twice the input wells' corner at 70 C; each gate on its own outer end} 60 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 0 {name=MRP2 l=2.7u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l5 lab=XP}
C {lab_pin.sym} -20 -320 0 0 {name=l6 lab=XP}
C {lab_pin.sym} 20 -290 0 1 {name=l7 lab=RMP}
C {lab_pin.sym} 20 -320 0 1 {name=l8 lab=VREF}
T {mirror image of MRP1} 60 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=MRN1 l=2.7u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=VREF}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=RMN}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=VREF}
T {R_s from VREF, matched to MRP1} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MRN2 l=2.7u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=XN}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=XN}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=RMN}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=VREF}
T {mirror image of MRN1} 60 -10 0 0 0.2 0.2 {}
T {one well on VREF for all four: a floating well would pass its
substrate leakage, tenths of a pA at 70 C, through half of R_s} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=CSP1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 150 0 1 {name=l17 lab=SERVOP}
C {lab_pin.sym} 0 210 0 1 {name=l18 lab=XP}
T {C_s, two 200 fF units per side} 40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 180 0 0 {name=CSP2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l19 lab=SERVOP}
C {lab_pin.sym} 120 210 0 1 {name=l20 lab=XP}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CSN1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l21 lab=SERVON}
C {lab_pin.sym} 0 350 0 1 {name=l22 lab=XN}
C {sg13g2_pr/cap_cmim.sym} 120 320 0 0 {name=CSN2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l23 lab=SERVON}
C {lab_pin.sym} 120 350 0 1 {name=l24 lab=XN}
T {bottom plates on XP and XN: the model puts its 55 mohm resistor on the
top plate, which leaves a high-impedance node ill-conditioned in the operating point} -40 380 0 0 0.2 0.2 {}
T {first stage} 960 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -480 0 0 {name=MT l=30u w=0.9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -510 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 980 -480 0 0 {name=l26 lab=PBF}
C {lab_pin.sym} 1020 -450 0 1 {name=l27 lab=T}
C {lab_pin.sym} 1020 -480 0 1 {name=l28 lab=VDD}
T {tail, 42 pA at tt from the PBF line: at a third of it the amplifier's own phase cost 17 degrees at the 43 Hz crossover of fast_hot EMG} 1060 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -320 0 0 {name=M1 l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -350 0 1 {name=l29 lab=T}
C {lab_pin.sym} 980 -320 0 0 {name=l30 lab=XP}
C {lab_pin.sym} 1020 -290 0 1 {name=l31 lab=D1}
C {lab_pin.sym} 1020 -320 0 1 {name=l32 lab=T}
T {thick gate on XP; W/L 100 keeps T 4 UT below VDD at slow_cold} 1060 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -320 0 0 {name=M2 l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -350 0 1 {name=l33 lab=T}
C {lab_pin.sym} 1380 -320 0 0 {name=l34 lab=XN}
C {lab_pin.sym} 1420 -290 0 1 {name=l35 lab=D2}
C {lab_pin.sym} 1420 -320 0 1 {name=l36 lab=T}
T {matches M1, same well} 1460 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -160 0 0 {name=MD1 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l37 lab=D1}
C {lab_pin.sym} 980 -160 0 0 {name=l38 lab=D1}
C {lab_pin.sym} 1020 -130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 -160 0 1 {name=l40 lab=VSS}
T {diode load, four 1 um fingers} 1060 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MX1 l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=D1}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=D2}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VSS}
T {cross-coupled, half of MD1: gain of about 3} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -160 0 0 {name=MD2 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 1 {name=l45 lab=D2}
C {lab_pin.sym} 1380 -160 0 0 {name=l46 lab=D2}
C {lab_pin.sym} 1420 -130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 -160 0 1 {name=l48 lab=VSS}
T {matches MD1} 1460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MX2 l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l49 lab=D2}
C {lab_pin.sym} 1380 0 0 0 {name=l50 lab=D1}
C {lab_pin.sym} 1420 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l52 lab=VSS}
T {matches MX1} 1460 -10 0 0 0.2 0.2 {}
T {output stage} 1960 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -480 0 0 {name=MSP l=30u w=7.2u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -510 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1980 -480 0 0 {name=l54 lab=PBF}
C {lab_pin.sym} 2020 -450 0 1 {name=l55 lab=SERVOP}
C {lab_pin.sym} 2020 -480 0 1 {name=l56 lab=VDD}
T {source, 24 tail units} 2060 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -320 0 0 {name=MOP l=4u w=48u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -350 0 1 {name=l57 lab=SERVOP}
C {lab_pin.sym} 1980 -320 0 0 {name=l58 lab=D2}
C {lab_pin.sym} 2020 -290 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2020 -320 0 1 {name=l60 lab=VSS}
T {load fingers at the load density: four of the eight units} 2060 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -160 0 0 {name=MKP l=4u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -190 0 1 {name=l61 lab=SERVOP}
C {lab_pin.sym} 1980 -160 0 0 {name=l62 lab=VCM}
C {lab_pin.sym} 2020 -130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2020 -160 0 1 {name=l64 lab=VSS}
T {common-mode sink, 8 x MQD: the other four units, with room for ratio errors} 2060 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CCP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l65 lab=D2}
C {lab_pin.sym} 2000 30 0 1 {name=l66 lab=SERVOP}
T {Miller, one unit: the DM crossover stays below the output pole} 2040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -480 0 0 {name=MSN l=30u w=7.2u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -510 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2380 -480 0 0 {name=l68 lab=PBF}
C {lab_pin.sym} 2420 -450 0 1 {name=l69 lab=SERVON}
C {lab_pin.sym} 2420 -480 0 1 {name=l70 lab=VDD}
T {matches MSP} 2460 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -320 0 0 {name=MON l=4u w=48u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -350 0 1 {name=l71 lab=SERVON}
C {lab_pin.sym} 2380 -320 0 0 {name=l72 lab=D1}
C {lab_pin.sym} 2420 -290 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2420 -320 0 1 {name=l74 lab=VSS}
T {matches MOP} 2460 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -160 0 0 {name=MKN l=4u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -190 0 1 {name=l75 lab=SERVON}
C {lab_pin.sym} 2380 -160 0 0 {name=l76 lab=VCM}
C {lab_pin.sym} 2420 -130 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2420 -160 0 1 {name=l78 lab=VSS}
T {matches MKP} 2460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CCN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l79 lab=D1}
C {lab_pin.sym} 2400 30 0 1 {name=l80 lab=SERVON}
T {matches CCP} 2440 -10 0 0 0.2 0.2 {}
T {common-mode loop} 2960 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -480 0 0 {name=MRA1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -510 0 1 {name=l81 lab=SERVOP}
C {lab_pin.sym} 2980 -480 0 0 {name=l82 lab=SERVOP}
C {lab_pin.sym} 3020 -450 0 1 {name=l83 lab=RA}
C {lab_pin.sym} 3020 -480 0 1 {name=l84 lab=RA}
T {sense resistor with MRA2, 7 Tohm at 27 C, floating well} 3060 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -320 0 0 {name=MRA2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -350 0 1 {name=l85 lab=CMN}
C {lab_pin.sym} 2980 -320 0 0 {name=l86 lab=CMN}
C {lab_pin.sym} 3020 -290 0 1 {name=l87 lab=RA}
C {lab_pin.sym} 3020 -320 0 1 {name=l88 lab=RA}
T {mirror image of MRA1} 3060 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -480 0 0 {name=MRB1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -510 0 1 {name=l89 lab=SERVON}
C {lab_pin.sym} 3380 -480 0 0 {name=l90 lab=SERVON}
C {lab_pin.sym} 3420 -450 0 1 {name=l91 lab=RB}
C {lab_pin.sym} 3420 -480 0 1 {name=l92 lab=RB}
T {matches MRA1} 3460 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -320 0 0 {name=MRB2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -350 0 1 {name=l93 lab=CMN}
C {lab_pin.sym} 3380 -320 0 0 {name=l94 lab=CMN}
C {lab_pin.sym} 3420 -290 0 1 {name=l95 lab=RB}
C {lab_pin.sym} 3420 -320 0 1 {name=l96 lab=RB}
T {matches MRA2} 3460 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -480 0 0 {name=MRC1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -510 0 1 {name=l97 lab=VREF}
C {lab_pin.sym} 3780 -480 0 0 {name=l98 lab=VREF}
C {lab_pin.sym} 3820 -450 0 1 {name=l99 lab=RC}
C {lab_pin.sym} 3820 -480 0 1 {name=l100 lab=RC}
T {replica from VREF, so that the} 3860 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -320 0 0 {name=MRC2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -350 0 1 {name=l101 lab=CMR}
C {lab_pin.sym} 3780 -320 0 0 {name=l102 lab=CMR}
C {lab_pin.sym} 3820 -290 0 1 {name=l103 lab=RC}
C {lab_pin.sym} 3820 -320 0 1 {name=l104 lab=RC}
T {wells leak alike on CMN and CMR} 3860 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -480 0 0 {name=MRD1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -510 0 1 {name=l105 lab=VREF}
C {lab_pin.sym} 4180 -480 0 0 {name=l106 lab=VREF}
C {lab_pin.sym} 4220 -450 0 1 {name=l107 lab=RD}
C {lab_pin.sym} 4220 -480 0 1 {name=l108 lab=RD}
T {matches MRC1} 4260 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -320 0 0 {name=MRD2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -350 0 1 {name=l109 lab=CMR}
C {lab_pin.sym} 4180 -320 0 0 {name=l110 lab=CMR}
C {lab_pin.sym} 4220 -290 0 1 {name=l111 lab=RD}
C {lab_pin.sym} 4220 -320 0 1 {name=l112 lab=RD}
T {matches MRC2} 4260 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -160 0 0 {name=CMA model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -190 0 1 {name=l113 lab=SERVOP}
C {lab_pin.sym} 3000 -130 0 1 {name=l114 lab=CMN}
T {averages the outputs above a few Hz} 3040 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -160 0 0 {name=CMB model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -190 0 1 {name=l115 lab=SERVON}
C {lab_pin.sym} 3400 -130 0 1 {name=l116 lab=CMN}
T {matches CMA} 3440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 40 0 0 {name=MTC l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 10 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2980 40 0 0 {name=l118 lab=PBF}
C {lab_pin.sym} 3020 70 0 1 {name=l119 lab=TC}
C {lab_pin.sym} 3020 40 0 1 {name=l120 lab=VDD}
T {tail, one unit} 3060 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 200 0 0 {name=MQ1 l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l121 lab=TC}
C {lab_pin.sym} 2980 200 0 0 {name=l122 lab=CMN}
C {lab_pin.sym} 3020 230 0 1 {name=l123 lab=Q1}
C {lab_pin.sym} 3020 200 0 1 {name=l124 lab=TC}
T {same pair as M1 and M2} 3060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 200 0 0 {name=MQ2 l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 170 0 1 {name=l125 lab=TC}
C {lab_pin.sym} 3380 200 0 0 {name=l126 lab=CMR}
C {lab_pin.sym} 3420 230 0 1 {name=l127 lab=VCM}
C {lab_pin.sym} 3420 200 0 1 {name=l128 lab=TC}
T {matches MQ1, same well} 3460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 360 0 0 {name=MQD l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 330 0 1 {name=l129 lab=Q1}
C {lab_pin.sym} 2980 360 0 0 {name=l130 lab=Q1}
C {lab_pin.sym} 3020 390 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 3020 360 0 1 {name=l132 lab=VSS}
T {mirror, same finger as MKP} 3060 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 360 0 0 {name=MQM l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 330 0 1 {name=l133 lab=VCM}
C {lab_pin.sym} 3380 360 0 0 {name=l134 lab=Q1}
C {lab_pin.sym} 3420 390 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 3420 360 0 1 {name=l136 lab=VSS}
T {VCM is the high-gain node of the loop} 3460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 40 0 0 {name=CKP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 10 0 1 {name=l137 lab=VCM}
C {lab_pin.sym} 3800 70 0 1 {name=l138 lab=SERVOP}
T {Miller on VCM; the DM parts cancel there} 3840 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 180 0 0 {name=CKN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 150 0 1 {name=l139 lab=VCM}
C {lab_pin.sym} 3800 210 0 1 {name=l140 lab=SERVON}
T {matches CKP} 3840 170 0 0 0.2 0.2 {}
T {estimated wire and well loads} 4960 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 5000 -480 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5000 -510 0 1 {name=l141 lab=XP}
C {lab_pin.sym} 5000 -450 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5120 -480 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5120 -510 0 1 {name=l143 lab=XN}
C {lab_pin.sym} 5120 -450 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5240 -480 0 0 {name=CWO1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5240 -510 0 1 {name=l145 lab=SERVOP}
C {lab_pin.sym} 5240 -450 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5360 -480 0 0 {name=CWO2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5360 -510 0 1 {name=l147 lab=SERVON}
C {lab_pin.sym} 5360 -450 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5480 -480 0 0 {name=CWD1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5480 -510 0 1 {name=l149 lab=D1}
C {lab_pin.sym} 5480 -450 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5600 -480 0 0 {name=CWD2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5600 -510 0 1 {name=l151 lab=D2}
C {lab_pin.sym} 5600 -450 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5720 -480 0 0 {name=CWT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5720 -510 0 1 {name=l153 lab=T}
C {lab_pin.sym} 5720 -450 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5840 -480 0 0 {name=CWM model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5840 -510 0 1 {name=l155 lab=CMN}
C {lab_pin.sym} 5840 -450 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5960 -480 0 0 {name=CWR model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5960 -510 0 1 {name=l157 lab=CMR}
C {lab_pin.sym} 5960 -450 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6080 -480 0 0 {name=CWV model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 6080 -510 0 1 {name=l159 lab=VCM}
C {lab_pin.sym} 6080 -450 0 1 {name=l160 lab=VSS}
T {XP and XN carry only hv gates, hv diffusions and C_s bottom plates} 5000 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 5000 -200 0 0 {name=JW model=isolbox l=20u w=14u spiceprefix=X}
C {lab_pin.sym} 5000 -260 0 1 {name=l161 lab=VREF}
C {lab_pin.sym} 5000 -200 0 1 {name=l162 lab=VREF}
C {lab_pin.sym} 5000 -140 0 1 {name=l163 lab=VSS}
C {sg13g2_pr/isolbox.sym} 5200 -200 0 0 {name=JT model=isolbox l=13u w=13u spiceprefix=X}
C {lab_pin.sym} 5200 -260 0 1 {name=l164 lab=T}
C {lab_pin.sym} 5200 -200 0 1 {name=l165 lab=T}
C {lab_pin.sym} 5200 -140 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/isolbox.sym} 5400 -200 0 0 {name=JTC model=isolbox l=13u w=13u spiceprefix=X}
C {lab_pin.sym} 5400 -260 0 1 {name=l167 lab=TC}
C {lab_pin.sym} 5400 -200 0 1 {name=l168 lab=TC}
C {lab_pin.sym} 5400 -140 0 1 {name=l169 lab=VSS}
C {sg13g2_pr/isolbox.sym} 5600 -200 0 0 {name=JA model=isolbox l=5u w=4u spiceprefix=X}
C {lab_pin.sym} 5600 -260 0 1 {name=l170 lab=RA}
C {lab_pin.sym} 5600 -200 0 1 {name=l171 lab=RA}
C {lab_pin.sym} 5600 -140 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/isolbox.sym} 5800 -200 0 0 {name=JB model=isolbox l=5u w=4u spiceprefix=X}
C {lab_pin.sym} 5800 -260 0 1 {name=l173 lab=RB}
C {lab_pin.sym} 5800 -200 0 1 {name=l174 lab=RB}
C {lab_pin.sym} 5800 -140 0 1 {name=l175 lab=VSS}
C {sg13g2_pr/isolbox.sym} 6000 -200 0 0 {name=JC model=isolbox l=5u w=4u spiceprefix=X}
C {lab_pin.sym} 6000 -260 0 1 {name=l176 lab=RC}
C {lab_pin.sym} 6000 -200 0 1 {name=l177 lab=RC}
C {lab_pin.sym} 6000 -140 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/isolbox.sym} 6200 -200 0 0 {name=JD model=isolbox l=5u w=4u spiceprefix=X}
C {lab_pin.sym} 6200 -260 0 1 {name=l179 lab=RD}
C {lab_pin.sym} 6200 -200 0 1 {name=l180 lab=RD}
C {lab_pin.sym} 6200 -140 0 1 {name=l181 lab=VSS}
T {n-well to substrate of each hv well off the supplies, as the kit isolbox
with isosub on the well, so that only its substrate diode acts} 5000 -100 0 0 0.2 0.2 {}
