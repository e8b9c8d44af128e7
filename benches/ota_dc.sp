LAIMER-EXG EPFP OTA operating point in the channel's DC loop
.include $ROOT/spice/exg_core.spice
* femtoampere currents need a matching absolute tolerance, or the time step collapses on the RANGE and IBIAS lines
.options abstol=1e-15

vdd vdd 0 {vdd}
vrange rangesrc 0 {range*vdd}
.include $ROOT/benches/pins.spice
bthermal thermal 0 v=8.617333e-5*(temper+273.15)

xbias vdd 0 ibias range nbf pbf nbr pbr emg ecg bias_gen
xref vdd 0 vref vref nbf pbf vref_buf
xota vdd 0 ap an otao vref pbr nbr nbf emg epfp_ota
xbuf vdd 0 otao outa outa out pbr ecg out_buf
xadc out 0 cap_cmim w=36.5u l=36.5u

* the pseudo-resistors close the DC loop, with ammeters for the input current
xrp app vref 0 pseudo_res
xrn ann otao 0 pseudo_res
vjp app ap 0
vjn ann an 0
* the capacitor array as in the channel, with the electrodes at VREF
xcaps vref vref ap an vref otao otao 0 exg_caps

* the cross-coupled pair also has a latched solution, so the operating point starts near the working one
.include $ROOT/benches/hints/ota.spice

.control
set num_threads=1
* Newton from the hints converges only close to the solution, so a failed op falls back
* to a 20 s settling transient instead of the default 10 us one
optran 1 1 1 1m 20 0
op
let ut = v(thermal)
let t = v(xota.t)
let side1 = t - v(xota.x1)
let side2 = t - v(xota.x2)
let vsd_m1_ut = (side1 + side2 - abs(side1 - side2)) / 2 / ut
let tail_ut = (v(vdd) - t) / ut
let vg_mv = (v(xota.vg1) + v(xota.vg2) - abs(v(xota.vg1) - v(xota.vg2))) / 2 * 1000
let vg_high = (v(xota.vg1) + v(xota.vg2) + abs(v(xota.vg1) - v(xota.vg2))) / 2
let vsd_m5_ut = (v(vref) - vg_high) / ut
let fold_ut = (v(xota.f1) + v(xota.f2) - abs(v(xota.f1) - v(xota.f2))) / 2 / ut
let x_mv = (v(xota.x1) - v(vref)) * 1000
let junction_fa = (abs(i(vjp)) + abs(i(vjn)) + abs(abs(i(vjp)) - abs(i(vjn)))) / 2 * 1e15
let offset_mv = (v(otao) - v(vref)) * 1000
let vref_error_mv = (v(vref) - v(vdd) / 2) * 1000
echo "vsd_m1_ut = $&vsd_m1_ut"
echo "tail_ut = $&tail_ut"
echo "vg_mv = $&vg_mv"
echo "vsd_m5_ut = $&vsd_m5_ut"
echo "fold_ut = $&fold_ut"
echo "x_mv = $&x_mv"
echo "junction_fa = $&junction_fa"
echo "offset_mv = $&offset_mv"
echo "vref_error_mv = $&vref_error_mv"
.endc
.end
