LAIMER-EXG channel CMRR at 50 Hz
.include $ROOT/spice/exg_channel.spice
* femtoampere currents need a matching absolute tolerance, or the time step collapses on the RANGE and IBIAS lines
* the servo's integrator nodes and the input wells carry femtosiemens at slow_cold, where the
* solver's own noise keeps Newton from meeting reltol = 1e-4 even from the solution, so the
* operating point takes the usual reltol and a 100 uV voltage tolerance
.options abstol=1e-15 reltol=1e-3 vntol=1e-4 gmin=1e-20
.param common=0

vdd vdd 0 {vdd}
vrange rangesrc 0 {range*vdd}
.include $ROOT/benches/pins.spice

* differential drive in the first run, common-mode drive in the second
vcm cm vref dc 0 ac {common}
vsp sp cm dc 0 ac {0.5 * (1 - common)}
vsn sn cm dc 0 ac {-0.5 * (1 - common)}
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
op
ac lin 1 50 50
alterparam common=1
reset
ac lin 1 50 50
let differential = mag(ac1.v(out))
let commonmode = mag(ac2.v(out))
let cmrr_db = 20 * log10(differential / commonmode)
echo "cmrr_db = $&cmrr_db"
.endc
.end
