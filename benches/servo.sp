LAIMER-EXG DC servo in the channel's DC loop: OTAO against VREF, integrator leakage
.include $ROOT/spice/exg_core.spice
.include $ROOT/spice/exg_wells.spice
* femtoampere currents need a matching absolute tolerance, or the time step collapses on the RANGE and IBIAS lines
* the servo's integrator nodes and the input wells carry femtosiemens at slow_cold, where the
* solver's own noise keeps Newton from meeting reltol = 1e-4 even from the solution, so the
* operating point takes the usual reltol and a 100 uV voltage tolerance
.options abstol=1e-15 reltol=1e-3 vntol=1e-4 gmin=1e-20

vdd vdd 0 {vdd}
vrange rangesrc 0 {range*vdd}
.include $ROOT/benches/pins.spice

* the channel's DC loop, as in ota_dc
xbias vdd 0 ibias range nbf pbf nbr pbr emg ecg bias_gen
xref vdd 0 vref vref nbf pbf vref_buf
xota vdd 0 ap an otao vref pbr nbr nbf pbf emg servop servon epfp_ota
xservo vdd 0 otao vref servop servon pbf dc_servo
xbuf vdd 0 otao outa outa out pbr ecg out_buf
xadc out 0 cap_cmim w=36.5u l=36.5u
xrp app vref 0 pseudo_res
xrn ann otao 0 pseudo_res
vjp app ap 0
vjn ann an 0
xcaps vref vref ap an vref otao otao 0 exg_caps
xwells ap an 0 exg_wells
.include $ROOT/benches/hints/ota.spice

.control
set num_threads=1
* Newton, with gmin and source stepping, and no settling transient, which can land in a false state
optran 1 1 1 0 0 0
op
let offset_mv = (v(otao) - v(vref)) * 1000
let leak_p = abs(v(otao) - v(xservo.xp))
let leak_n = abs(v(vref) - v(xservo.xn))
let leak_mv = max(leak_p, leak_n) * 1000
echo "offset_mv = $&offset_mv"
echo "leak_mv = $&leak_mv"
.endc
.end
