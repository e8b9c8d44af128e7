LAIMER-EXG channel supply power at rest
.include $ROOT/spice/exg_channel.spice
* femtoampere currents need a matching absolute tolerance, or the time step collapses on the RANGE and IBIAS lines
* the servo's integrator nodes and the input wells carry femtosiemens at slow_cold, where the
* solver's own noise keeps Newton from meeting reltol = 1e-4 even from the solution, so the
* operating point takes the usual reltol and a 100 uV voltage tolerance
.options abstol=1e-15 reltol=1e-3 vntol=1e-4 gmin=1e-20

vdd vdd 0 {vdd}
vrange rangesrc 0 {range*vdd}
.include $ROOT/benches/pins.spice

vsn sn vref 0
vsp sp vref 0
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
save i(vdd) v(vdd)
tran 20u 20m
meas tran supply_a avg i(vdd) from=10m to=20m
meas tran supply_v avg v(vdd) from=10m to=20m
let power = -supply_a * supply_v * 1e9
echo "power_nw = $&power"
.endc
.end
