dc_servo integrator, output swing, offset, leakage and supply current

* the integrator nodes are held by attoamperes at slow_cold: keep the junction shunt far
* below that, and let Newton settle nodes to 0.1 mV, because it settles them no tighter
.options gmin=1e-20 vntol=1e-4

vdd vdd 0 {vdd}
vrange range 0 0
ibias vdd ibias 5n
xbias vdd 0 ibias range nbf pbf nbr pbr emg ecg bias_gen

vref vref 0 {vdd/2}

* supply and OTAO currents sensed at the cell
vsense vdd vdd_servo dc 0
vprobe otao otao_pin dc 0
xdut vdd_servo 0 otao_pin vref servop servon pbf dc_servo

* gates of the correction pair in the OTA
cp servop 0 50f
cn servon 0 50f

* channel stand-in: OTAO = VREF + 5 (SERVOP - SERVON), with an offset and an injection
eloop loop vref servop servon 5
voff shifted loop dc 0
vinj otao shifted dc 0 ac 1

.control
set num_threads=1
save v(otao) v(vref) v(servop) v(servon) v(xdut.xp) v(xdut.xn) i(vsense) i(vprobe) onoise_spectrum onoise_total

* the leakage times R_s is the DC drop across each R_s
op
let offset = (v(otao) - v(vref))*1e3
let leak_otao = (v(otao) - v(xdut.xp))*1e3
let leak_ref = (v(vref) - v(xdut.xn))*1e3
let leak = max(abs(leak_otao), abs(leak_ref))
let current = i(vsense)*1e9
let cm = ((v(servop) + v(servon))/2 - v(vref))*1e3
echo "servo_offset_mv = $&offset"
echo "leak_mv = $&leak"
echo "leak_otao_mv = $&leak_otao"
echo "leak_ref_mv = $&leak_ref"
echo "servo_current_na = $&current"
echo "output_cm_mv = $&cm"
set offset0 = "$&offset"

* integrator, from the injection
ac dec 20 1u 10k
let h = (v(servop) - v(servon))/(v(otao) - v(vref))
let hdb = db(h)
let hphase = 180/pi*cph(h)
let rs = mag(v(otao) - v(xdut.xp))/mag(i(vprobe))
meas ac unity_hz when hdb=0 fall=1
meas ac phase_unity find hphase at=unity_hz

* R_s a decade below the unity frequency, where the charge of its own gates and well
* no longer carries current
let below = unity_hz/10
meas ac rs_below find rs at=$&below
let rc = 1/(2*pi*unity_hz)
let rs_tohm = rs_below*1e-12
let cs_ff = rc/rs_below*1e15
let dc_gain = hdb[0]
echo "rc_s = $&rc"
echo "rs_tohm = $&rs_tohm"
echo "cs_ff = $&cs_ff"
echo "unity_phase_deg = $&phase_unity"
echo "dc_gain_db = $&dc_gain"

* own noise on SERVOP - SERVON, referred to the channel input through k = 0.1
noise v(servop,servon) vinj dec 10 0.5 150
setplot noise2
let noise_in = onoise_total*0.1*1e6
echo "servo_noise_uvrms = $&noise_in"

* swing: the stand-in asks for 160 mV on each output, either way
alter voff dc=-1.6
op
let servop_high = (v(servop) - v(vref))*1e3
let servon_low = (v(servon) - v(vref))*1e3
let error_up = abs((v(otao) - v(vref))*1e3 - $offset0)
set servop_high = "$&servop_high"
set servon_low = "$&servon_low"
set error_up = "$&error_up"
alter voff dc=1.6
op
let servop_low = (v(servop) - v(vref))*1e3
let servon_high = (v(servon) - v(vref))*1e3
let error_down = abs((v(otao) - v(vref))*1e3 - $offset0)
echo "servop_high_mv = $servop_high"
echo "servop_low_mv = $&servop_low"
echo "servon_high_mv = $&servon_high"
echo "servon_low_mv = $servon_low"
let swing = min(min($servop_high, -$servon_low), min(-servop_low, servon_high))
let swing_error = max($error_up, error_down)
echo "swing_mv = $&swing"
echo "swing_error_mv = $&swing_error"
.endc
.end
