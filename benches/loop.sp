LAIMER-EXG OTA loop gain, broken at OTAO to FB by double injection
.include $ROOT/spice/exg_core.spice
* femtoampere currents need a matching absolute tolerance, or the time step collapses on the RANGE and IBIAS lines
* the servo's integrator nodes and the input wells carry femtosiemens at slow_cold, where the
* solver's own noise keeps Newton from meeting reltol = 1e-4 even from the solution, so the
* operating point takes the usual reltol and a 100 uV voltage tolerance
.options abstol=1e-15 reltol=1e-3 vntol=1e-4 gmin=1e-20
.param mode=0

vdd vdd 0 {vdd}
vrange rangesrc 0 {range*vdd}
.include $ROOT/benches/pins.spice

vsn sn vref 0
vsp sp vref 0
rsp sp inp 1meg
rsn sn inn 1meg

* the channel of exg_channel, with FB taken out of OTAO
xbias vdd 0 ibias range nbf pbf nbr pbr emg ecg bias_gen
xcore vdd 0 inp inn vref otao fb ap an pbr nbr nbf pbf emg servop servon exg_core
xservo vdd 0 otao vref servop servon pbf dc_servo
xbuf vdd 0 otao outa outa out pbr ecg out_buf
xref vdd 0 vref vref nbf pbf vref_buf
xadc out 0 cap_cmim w=36.5u l=36.5u
* the cross-coupled pair also has a latched solution, so the operating point starts near the working one
.include $ROOT/benches/hints/core.spice

* voltage injection in series, current injection into the feedback side
vinj fb otao dc 0 ac {1 - mode}
iinj 0 fb dc 0 ac {mode}

.control
set num_threads=1
* Newton, with gmin and source stepping, and no settling transient, which can land in a false state
optran 1 1 1 0 0 0
save v(otao) v(fb) i(vinj)
op
ac dec 40 0.1 1meg
alterparam mode=1
reset
ac dec 40 0.1 1meg
let tv = -ac1.v(otao) / ac1.v(fb)
let ti = ac2.i(vinj) / (1 - ac2.i(vinj))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = unwrap(ph(loop)) * 180 / pi
meas ac crossover_hz when loop_mag=1 fall=1
meas ac phase_deg find loop_phase at=crossover_hz
* the unwrapped phase can start a turn off, so it is taken back into one turn below zero
let pm_deg = 180 + phase_deg - 360 * ceil(phase_deg / 360)
echo "pm_deg = $&pm_deg"
echo "crossover_hz = $&crossover_hz"
.endc
.end
