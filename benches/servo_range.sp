LAIMER-EXG servo correction range of the OTA at the servo's full swing, referred to the input
.include $ROOT/spice/exg_core.spice
* femtoampere currents need a matching absolute tolerance, or the time step collapses on the RANGE and IBIAS lines
* the servo's integrator nodes and the input wells carry femtosiemens at slow_cold, where the
* solver's own noise keeps Newton from meeting reltol = 1e-4 even from the solution, so the
* operating point takes the usual reltol and a 100 uV voltage tolerance
.options abstol=1e-15 reltol=1e-3 vntol=1e-4 gmin=1e-20

vdd vdd 0 {vdd}
vrange rangesrc 0 {range*vdd}
.include $ROOT/benches/pins.spice

* the OTA with its inputs and output held at VREF and its servo inputs driven about VREF
xbias vdd 0 ibias range nbf pbf nbr pbr emg ecg bias_gen
vvref vref 0 {vdd/2}
vap ap vref dc 0 ac 0.5
van an vref dc 0 ac -0.5
vout otao vref 0
vdrive drive 0 0
eservop servop vref drive 0 0.5
eservon servon vref drive 0 -0.5
xota vdd 0 ap an otao vref pbr nbr nbf pbf emg servop servon epfp_ota

.control
set num_threads=1
* Newton, with gmin and source stepping, and no settling transient, which can land in a false state
optran 1 1 1 0 0 0
op
* correction current at the servo's full swing, referred to the input by the OTA's Gm;
* the drive is swept from its centre so that each point starts from the last
let center = i(vout)
dc vdrive 0 0.3 0.01
let high = i(vout)[length(i(vout)) - 1]
dc vdrive 0 -0.3 -0.01
let low = i(vout)[length(i(vout)) - 1]
ac lin 1 1 1
let gm = real(i(vout))
let full_scale_mv = min(abs(dc1.high - op1.center), abs(dc2.low - op1.center)) / abs(gm) * 1000
let k_mean = abs(dc1.high - dc2.low) / 0.6 / abs(gm)
echo "full_scale_mv = $&full_scale_mv"
echo "k_mean = $&k_mean"
.endc
.end
