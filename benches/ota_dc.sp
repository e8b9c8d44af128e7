LAIMER-EXG EPFP OTA operating point in the channel's DC loop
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
bthermal thermal 0 v=8.617333e-5*(temper+273.15)

xbias vdd 0 ibias range nbf pbf nbr pbr emg ecg bias_gen
xref vdd 0 vref vref nbf pbf vref_buf
xota vdd 0 ap an otao vref pbr nbr nbf pbf emg servop servon epfp_ota
xservo vdd 0 otao vref servop servon pbf dc_servo
xbuf vdd 0 otao outa outa out pbr ecg out_buf
xadc out 0 cap_cmim w=36.5u l=36.5u

* the pseudo-resistors close the DC loop, with ammeters for each well's net current
xrp app vref 0 pseudo_res
xrn ann otao 0 pseudo_res
vjp app ap 0
vjn ann an 0
* the capacitor array as in the channel, with the electrodes at VREF
xcaps vref vref ap an vref otao otao 0 exg_caps
xwells ap an 0 exg_wells

* the cross-coupled pair also has a latched solution, so the operating point starts near the working one
.include $ROOT/benches/hints/ota.spice

* current probe into the AP well for its conductance
iprobe 0 ap dc 0 ac 1

.control
set num_threads=1
* Newton, with gmin and source stepping, and no settling transient, which can land in a false state
optran 1 1 1 0 0 0
op
let ut = v(thermal)
let t = v(xota.t)
let x1 = v(xota.x1)
let x2 = v(xota.x2)
let vg1 = v(xota.vg1)
let vg2 = v(xota.vg2)
let f1 = v(xota.f1)
let f2 = v(xota.f2)

* levels of the stack
let vsd_m1_ut = min(t - x1, t - x2) / ut
let tail_ut = (v(vdd) - t) / ut
let vg_mv = min(vg1, vg2) * 1000
let vsd_m5_ut = min(v(vref) - vg1, v(vref) - vg2) / ut
let fold_ut = min(f1, f2) / ut
let x_mv = (x1 - v(vref)) * 1000

* X's window: VG 4 UT above VSS, the tail and M1 each 4 UT, and M3 4 UT above its fold node
let floor_ut = min(vg1, vg2) / ut - 4
let top_ut = (v(vdd) - max(x1, x2)) / ut - 8
let sat_ut = min(x1 - f1, x2 - f2) / ut - 4
let x_margin_ut = min(min(floor_ut, top_ut), sat_ut)

* largest forward bias of a diffusion in either input well
let fwd_an = max(max(max(t, x1), max(x2, f2)), max(max(v(vref), v(xota.s5)), vg1)) - v(an)
let fwd_ap = max(max(max(t, x2), max(x1, f1)), max(max(v(vref), v(xota.s6)), vg2)) - v(ap)
let fwd_ut = max(fwd_an, fwd_ap) / ut

let junction_fa = max(abs(i(vjp)), abs(i(vjn))) * 1e15
let offset_mv = (v(otao) - v(vref)) * 1000
let vref_error_mv = (v(vref) - v(vdd) / 2) * 1000
let servo_mv = (v(servop) - v(servon)) * 1000
echo "vsd_m1_ut = $&vsd_m1_ut"
echo "tail_ut = $&tail_ut"
echo "vg_mv = $&vg_mv"
echo "vsd_m5_ut = $&vsd_m5_ut"
echo "fold_ut = $&fold_ut"
echo "x_mv = $&x_mv"
echo "x_margin_ut = $&x_margin_ut"
echo "fwd_ut = $&fwd_ut"
echo "junction_fa = $&junction_fa"
echo "offset_mv = $&offset_mv"
echo "vref_error_mv = $&vref_error_mv"
echo "servo_drive_mv = $&servo_mv"

* conductance of the AP well at 10 uHz, where Cin's admittance is below a femtosiemens
ac lin 1 10u 10u
let well_g_ps = real(1 / v(ap)) * 1e12
echo "well_g_ps = $&well_g_ps"
.endc
.end
