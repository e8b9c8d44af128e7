LAIMER-EXG channel closed-loop AC response
.include $ROOT/spice/exg_channel.spice
* femtoampere currents need a matching absolute tolerance, or the time step collapses on the RANGE and IBIAS lines
.options abstol=1e-15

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
* Newton from the hints converges only close to the solution, so a failed op falls back
* to a 20 s settling transient instead of the default 10 us one
optran 1 1 1 1m 20 0
save v(out)
op
ac dec 40 0.01 100k
let gain = vdb(out)
* band maximum from 0.1 Hz up, so that a peak at the low edge shows
meas ac gain_db max gain from=0.1 to=100k
let edge = gain_db - 3
meas ac fl_hz when gain=edge rise=1
meas ac fh_hz when gain=edge fall=last
echo "gain_db = $&gain_db"
echo "fl_hz = $&fl_hz"
echo "fh_hz = $&fh_hz"
.endc
.end
