v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=B}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=mid}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=B}
T {thick oxide: its diffusions leak about 40 times less than lv ones; off at vgs = 0, R scales with L} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M2 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=B}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=B}
T {mirror image of M1} 60 190 0 0 0.2 0.2 {}
T {the shared well sits on B, the driven side: its substrate junction then leaks into a
driven node, while on the middle node the same leakage pulls the middle node away and R
falls from 157 to 18 Tohm at tt and from 3.3 to 0.08 Tohm at ff and 70 C} 760 -10 0 0 0.2 0.2 {}
