* out_buf as xschem writes it
.subckt out_buf VDD VSS IN FB OUTA OUT PBR ECG
XM1 D1 IN TAIL IN sg13_lv_pmos w=8u l=2u ng=4 m=1
XM2 OUTA FB TAIL FB sg13_lv_pmos w=8u l=2u ng=4 m=1
XR1 OUTA OUT VSS rppd w=1u
+ l=76u m=1 b=0
.ends
