kit noise generators at 27 C and 70 C
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
vdd vdd 0 0.6
vin in 0 dc 0.3 ac 1
xmp out in vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmn out in 0 0 sg13_lv_nmos w=2u l=1u ng=1
xmh out in 0 0 sg13_hv_nmos w=2u l=1u ng=1
xr out load 0 rppd w=1u l=10u m=1 b=0
rload load 0 1meg
xd 0 out dantenna l=10u w=10u
xdp out vdd dpantenna l=10u w=10u
xc out 0 cap_cmim w=5u l=5u
.control
set num_threads=1
set filetype=ascii
op
noise v(out) vin dec 10 1 1k 1
setplot noise2
write kit_noise_27.raw
reset
option temp=70
op
noise v(out) vin dec 10 1 1k 1
setplot noise4
write kit_noise_70.raw
.endc
.end
