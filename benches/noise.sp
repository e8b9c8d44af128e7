LAIMER-EXG channel input-referred noise over the range's band
.include $ROOT/spice/exg_channel.spice
* femtoampere currents need a matching absolute tolerance, or the time step collapses on the RANGE and IBIAS lines
* the servo's integrator nodes and the input wells carry femtosiemens at slow_cold, where the
* solver's own noise keeps Newton from meeting reltol = 1e-4 even from the solution, so the
* operating point takes the usual reltol and a 100 uV voltage tolerance
.options abstol=1e-15 reltol=1e-3 vntol=1e-4 gmin=1e-20

vdd vdd 0 {vdd}
vrange rangesrc 0 {range*vdd}
.include $ROOT/benches/pins.spice
bthermal thermal 0 v=1.380649e-23*(temper+273.15)

* the electrode resistors load the inputs but are noiseless, their noise is printed apart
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
op
let kt = v(thermal)
if v(range) > v(vdd) / 2
  let low = 10
  let high = 2000
else
  let low = 0.5
  let high = 150
end
* 100 points a decade, up to one grid step (10^0.01) past the band's top, so that a grid
* point lies at or above it
let stop = high * 1.0233
noise v(out) vsig dec 100 $&low $&stop 1

* ngspice's inoise_total refers each interval to the input through the gain at its upper end,
* which reads low where the gain falls steeply, below the servo's high-pass at 70 C; the input
* density is summed by trapezoids instead, the last one cut at the band's top
setplot noise1
let f = real(frequency)
let p = inoise_spectrum * inoise_spectrum
let band = 0
let k = 1
while f[k] < op1.high
  let band = band + (f[k] - f[k-1]) * (p[k] + p[k-1]) / 2
  let k = k + 1
end
let top = p[k-1] + (op1.high - f[k-1]) / (f[k] - f[k-1]) * (p[k] - p[k-1])
let band = band + (op1.high - f[k-1]) * (p[k-1] + top) / 2

* noise_share.py scales its split to inoise_band
setplot noise2
let inoise_band = sqrt(noise1.band)
set filetype=ascii
write noise.raw
let vn_uvrms = inoise_band * 1e6
let vn_source_uvrms = sqrt(4 * op1.kt * 2e6 * (op1.high - op1.low)) * 1e6
echo "vn_uvrms = $&vn_uvrms"
echo "vn_source_uvrms = $&vn_source_uvrms"
.endc
.end
