LAIMER-EXG whole channel, 1 mV at 40 Hz through 1 Mohm on each input
.include $ROOT/spice/exg_channel.spice
* femtoampere currents need a matching absolute tolerance, or the time step collapses on the RANGE and IBIAS lines
* the servo's integrator nodes and the input wells carry femtosiemens at slow_cold, where the
* solver's own noise keeps Newton from meeting reltol = 1e-4 even from the solution, so the
* operating point takes the usual reltol and a 100 uV voltage tolerance
.options abstol=1e-15 reltol=1e-3 vntol=1e-4 gmin=1e-20

vdd vdd 0 {vdd}
vrange rangesrc 0 {range*vdd}
.include $ROOT/benches/pins.spice

* 1 mV differential, split about VREF
vsp sp vref sin(0 0.5m 40 0 0 0)
vsn sn vref sin(0 0.5m 40 0 0 180)
rsp sp inp 1meg
rsn sn inn 1meg

xch vdd 0 inp inn out vref ibias range exg_channel
* the cross-coupled pair also has a latched solution, so the operating point starts near the working one
.include $ROOT/benches/hints/channel.spice
xadc out 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
* Newton, with gmin and source stepping, and no settling transient, which can land in a false state
optran 1 1 1 0 0 0
save v(out)
tran 50u 550m 0 100u
* two cycles of lead-in, then twenty cycles
linearize v(out)
let t = time
let window = (t ge 50m) & (t le 550m)
let share = mean(window)
let level = mean(v(out) * window) / share
let sine = mean((v(out) - level) * sin(2 * pi * 40 * t) * window) / share
let cosine = mean((v(out) - level) * cos(2 * pi * 40 * t) * window) / share
let amplitude = 2 * sqrt(sine^2 + cosine^2)
let gain_db = 20 * log10(amplitude / 1m)
echo "gain_db = $&gain_db"
let level_mv = level * 1000
echo "out_level_mv = $&level_mv"
.endc
.end
