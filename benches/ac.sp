LAIMER-EXG channel closed-loop AC response
.include $ROOT/spice/exg_channel.spice
* femtoampere currents need a matching absolute tolerance, or the time step collapses on the RANGE and IBIAS lines
* the servo's integrator nodes and the input wells carry femtosiemens at slow_cold, where the
* solver's own noise keeps Newton from meeting reltol = 1e-4 even from the solution, so the
* operating point takes the usual reltol and a 100 uV voltage tolerance
.options abstol=1e-15 reltol=1e-3 vntol=1e-4 gmin=1e-20

vdd vdd 0 {vdd}
vrange rangesrc 0 {range*vdd}
.include $ROOT/benches/pins.spice

* electrodes, 1 Mohm each, referred to VREF
vsn sn vref 0
vsig sp sn dc 0 ac 1
rsp sp inp 1meg noisy=0
rsn sn inn 1meg noisy=0

xch vdd 0 inp inn out vref ibias range exg_channel
* the cross-coupled pair also has a latched solution, so the operating point starts near the working one
.include $ROOT/benches/hints/channel.spice
xadc out 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
* Newton, with gmin and source stepping, and no settling transient, which can land in a false state
optran 1 1 1 0 0 0
save v(out)
op
ac dec 40 1m 100k
let gain = vdb(out)
* band maximum from 0.1 Hz up, so that a peak of the servo loop shows
meas ac gain_db max gain from=0.1 to=100k
let edge = gain_db - 3
meas ac fl_hz when gain=edge rise=1
meas ac fh_hz when gain=edge fall=last
echo "gain_db = $&gain_db"
echo "fl_hz = $&fl_hz"
echo "fh_hz = $&fh_hz"
.endc
.end
