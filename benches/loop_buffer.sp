out_buf loop gain into the ADC load, closed-loop time constant and supply current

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

vdd vdd 0 {vdd}
vrange range 0 {range > 0.5 ? vdd : 0}
ibias vdd ibias 5n
xbias vdd 0 ibias range nbf pbf nbr pbr emg ecg bias_fixture

* input held at VREF, supply current sensed at the cell
vin in 0 dc {vdd/2} ac 0
vsense vdd vdd_buf dc 0
xdut vdd_buf 0 in fb outa out pbr ecg out_buf

* loop broken at OUTA to FB
vinj fb outa dc 0 ac 1
iinj 0 outa dc 0 ac 0

* ADC sampling load, ten 200 fF units
xcl0 out 0 cap_cmim w=11.5u l=11.5u
xcl1 out 0 cap_cmim w=11.5u l=11.5u
xcl2 out 0 cap_cmim w=11.5u l=11.5u
xcl3 out 0 cap_cmim w=11.5u l=11.5u
xcl4 out 0 cap_cmim w=11.5u l=11.5u
xcl5 out 0 cap_cmim w=11.5u l=11.5u
xcl6 out 0 cap_cmim w=11.5u l=11.5u
xcl7 out 0 cap_cmim w=11.5u l=11.5u
xcl8 out 0 cap_cmim w=11.5u l=11.5u
xcl9 out 0 cap_cmim w=11.5u l=11.5u

.save v(in) v(fb) v(outa) v(out) i(vinj) i(vsense)

.control
set num_threads=1
op
let buf_current = i(vsense)*1e9
echo "buf_current_na = $&buf_current"

* voltage injection
ac dec 40 0.1 10meg
let tv = -v(outa)/v(fb)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 0.1 10meg
let ti = -(1 + i(vinj))/i(vinj)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase when loop_db=0 fall=1
let pm = 180 + crossover_phase
echo "pm_deg = $&pm"

* loop closed, gain from IN to OUT
alter iinj acmag=0
alter vin acmag=1
ac dec 40 0.1 10meg
let gain = mag(v(out))
meas ac buf_gain_10hz find gain at=10
let gain_3db = buf_gain_10hz/sqrt(2)
meas ac buf_pole_hz when gain=gain_3db fall=1
let tau_buf_us = 1e6/(2*pi*buf_pole_hz)
echo "tau_buf_us = $&tau_buf_us"
.endc
.end
