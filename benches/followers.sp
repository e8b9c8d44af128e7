out_buf and vref_buf follower gain at VREF - 75 mV, VREF and VREF + 75 mV

* bias lines until bias_gen is connected, same port order as bias_gen
.subckt bias_fixture VDD VSS IBIAS RANGE NBF PBF NBR PBR EMG ECG
xnbf IBIAS IBIAS VSS VSS sg13_lv_nmos w=2.5u l=8u ng=5
vnbf IBIAS NBF dc 0
ipbf PBF VSS 1n
xpbf PBF PBF VDD VDD sg13_lv_pmos w=2u l=2u ng=1
ipbr PBR VSS {range > 0.5 ? 10n : 1n}
xpbr PBR PBR VDD VDD sg13_lv_pmos w=2u l=2u ng=1
inbr VDD NBR {range > 0.5 ? 10n : 1n}
xnbr NBR NBR VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
vemg EMG RANGE dc 0
eecg ECG VSS VDD RANGE 1
.ends bias_fixture

* channel load on VREF
* M5 and M6 of the aux branch are diodes into 12-unit NBF sinks, ten 46 um
* units each in ECG and one in EMG; fingers stay below 10 um, because wider
* single fingers read a far higher threshold in this model
* 1 pF on each VG is an estimate of the gate of M3 or M4
* the electrode source returns to VREF through 1 Mohm and has 1 Mohm to each input
.subckt vref_load VREF NBF VSS
xm5 vg1 vg1 VREF VREF sg13_lv_pmos w={range > 0.5 ? 46u : 460u} l=2u ng={range > 0.5 ? 10 : 100}
xm6 vg2 vg2 VREF VREF sg13_lv_pmos w={range > 0.5 ? 46u : 460u} l=2u ng={range > 0.5 ? 10 : 100}
xm7 vg1 NBF VSS VSS sg13_lv_nmos w=6u l=8u ng=12
xm8 vg2 NBF VSS VSS sg13_lv_nmos w=6u l=8u ng=12
cg1 vg1 VSS 1p
cg2 vg2 VSS 1p
xcf VREF ap cap_cmim w=11.5u l=11.5u
rpr ap VREF 1t
cpp ap VSS 1p
cinp ap inp 10p
rsp inp body 1meg
rret VREF body 1meg
rsn inn body 1meg
cinn an inn 10p
cpn an VSS 1p
cfn an VSS 200f
rprn an VREF 1t
.ends vref_load

vdd vdd 0 {vdd}
vrange range 0 {range > 0.5 ? vdd : 0}

* one bias fixture, out_buf and vref_buf for each input level
* the vref_buf follower input is set by driving the divider midpoint (MID)
* directly, which overrides the divider

ibias_low vdd ibias_low 5n
xbias_low vdd 0 ibias_low range nbf_low pbf_low nbr_low pbr_low emg_low ecg_low bias_fixture
vin_low src_low 0 dc {vdd/2-0.075} ac 1
rsrc_low src_low in_low 1meg
xbuf_low vdd 0 in_low outa_low outa_low out_low pbr_low ecg_low out_buf
xcl0_low out_low 0 cap_cmim w=11.5u l=11.5u
xcl1_low out_low 0 cap_cmim w=11.5u l=11.5u
xcl2_low out_low 0 cap_cmim w=11.5u l=11.5u
xcl3_low out_low 0 cap_cmim w=11.5u l=11.5u
xcl4_low out_low 0 cap_cmim w=11.5u l=11.5u
xcl5_low out_low 0 cap_cmim w=11.5u l=11.5u
xcl6_low out_low 0 cap_cmim w=11.5u l=11.5u
xcl7_low out_low 0 cap_cmim w=11.5u l=11.5u
xcl8_low out_low 0 cap_cmim w=11.5u l=11.5u
xcl9_low out_low 0 cap_cmim w=11.5u l=11.5u
xref_low vdd 0 vref_low vref_low nbf_low pbf_low vref_buf
vmid_low xref_low.mid 0 dc {vdd/2-0.075} ac 1
xload_low vref_low nbf_low 0 vref_load

ibias_mid vdd ibias_mid 5n
xbias_mid vdd 0 ibias_mid range nbf_mid pbf_mid nbr_mid pbr_mid emg_mid ecg_mid bias_fixture
vin_mid src_mid 0 dc {vdd/2} ac 1
rsrc_mid src_mid in_mid 1meg
xbuf_mid vdd 0 in_mid outa_mid outa_mid out_mid pbr_mid ecg_mid out_buf
xcl0_mid out_mid 0 cap_cmim w=11.5u l=11.5u
xcl1_mid out_mid 0 cap_cmim w=11.5u l=11.5u
xcl2_mid out_mid 0 cap_cmim w=11.5u l=11.5u
xcl3_mid out_mid 0 cap_cmim w=11.5u l=11.5u
xcl4_mid out_mid 0 cap_cmim w=11.5u l=11.5u
xcl5_mid out_mid 0 cap_cmim w=11.5u l=11.5u
xcl6_mid out_mid 0 cap_cmim w=11.5u l=11.5u
xcl7_mid out_mid 0 cap_cmim w=11.5u l=11.5u
xcl8_mid out_mid 0 cap_cmim w=11.5u l=11.5u
xcl9_mid out_mid 0 cap_cmim w=11.5u l=11.5u
xref_mid vdd 0 vref_mid vref_mid nbf_mid pbf_mid vref_buf
vmid_mid xref_mid.mid 0 dc {vdd/2} ac 1
xload_mid vref_mid nbf_mid 0 vref_load

ibias_high vdd ibias_high 5n
xbias_high vdd 0 ibias_high range nbf_high pbf_high nbr_high pbr_high emg_high ecg_high bias_fixture
vin_high src_high 0 dc {vdd/2+0.075} ac 1
rsrc_high src_high in_high 1meg
xbuf_high vdd 0 in_high outa_high outa_high out_high pbr_high ecg_high out_buf
xcl0_high out_high 0 cap_cmim w=11.5u l=11.5u
xcl1_high out_high 0 cap_cmim w=11.5u l=11.5u
xcl2_high out_high 0 cap_cmim w=11.5u l=11.5u
xcl3_high out_high 0 cap_cmim w=11.5u l=11.5u
xcl4_high out_high 0 cap_cmim w=11.5u l=11.5u
xcl5_high out_high 0 cap_cmim w=11.5u l=11.5u
xcl6_high out_high 0 cap_cmim w=11.5u l=11.5u
xcl7_high out_high 0 cap_cmim w=11.5u l=11.5u
xcl8_high out_high 0 cap_cmim w=11.5u l=11.5u
xcl9_high out_high 0 cap_cmim w=11.5u l=11.5u
xref_high vdd 0 vref_high vref_high nbf_high pbf_high vref_buf
vmid_high xref_high.mid 0 dc {vdd/2+0.075} ac 1
xload_high vref_high nbf_high 0 vref_load

.save v(out_low) v(out_mid) v(out_high) v(vref_low) v(vref_mid) v(vref_high)

.control
set num_threads=1
ac lin 1 10 10
let buf_gain_low = mag(v(out_low))
let buf_gain_mid = mag(v(out_mid))
let buf_gain_high = mag(v(out_high))
let buf_dev_pct = 100*max(abs(buf_gain_low - buf_gain_mid), abs(buf_gain_high - buf_gain_mid))/buf_gain_mid
let ref_gain_low = mag(v(vref_low))
let ref_gain_mid = mag(v(vref_mid))
let ref_gain_high = mag(v(vref_high))
let ref_dev_pct = 100*max(abs(ref_gain_low - ref_gain_mid), abs(ref_gain_high - ref_gain_mid))/ref_gain_mid
echo "buf_gain_low = $&buf_gain_low"
echo "buf_gain_mid = $&buf_gain_mid"
echo "buf_gain_high = $&buf_gain_high"
echo "buf_dev_pct = $&buf_dev_pct"
echo "ref_gain_low = $&ref_gain_low"
echo "ref_gain_mid = $&ref_gain_mid"
echo "ref_gain_high = $&ref_gain_high"
echo "ref_dev_pct = $&ref_dev_pct"
.endc
.end
