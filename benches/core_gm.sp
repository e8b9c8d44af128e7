LAIMER-EXG drawn core: open-loop transconductance from AP and AN to OTAO
* the extracted core alone, with its output
* and the servo's drive held at VREF and its inputs driven 5 mV above VREF,
* where the input wells' leakage through the pseudo-resistors holds them in
* the channel (ota_dc); with both ends of a pseudo-resistor at one level its
* middle node has no conductance that Newton can hold, at slow_cold
.options abstol=1e-15 reltol=1e-3 vntol=1e-4 gmin=1e-20

vdd vdd 0 {vdd}
* the bias lines as bias_gen sets them from the channel's 5 nA reference: its
* 1 nA units into diode-connected units of its own sizes (0.5/8 um NMOS, 2/2 um
* PMOS), ten of them on the range lines in EMG, and the range decoded
inbf vdd nbf 1n
xmnbf nbf nbf 0 0 sg13_lv_nmos w=0.5u l=8u ng=1
ipbf pbf 0 1n
xmpbf pbf pbf vdd vdd sg13_lv_pmos w=2u l=2u ng=1
inbr vdd nbr {1n * (1 + 9 * range)}
xmnbr nbr nbr 0 0 sg13_lv_nmos w=0.5u l=8u ng=1
ipbr pbr 0 {1n * (1 + 9 * range)}
xmpbr pbr pbr vdd vdd sg13_lv_pmos w=2u l=2u ng=1
vemg emg 0 {range * vdd}

vvref vref 0 {vdd/2}
vap ap vref dc 5m ac 0.5
van an vref dc 5m ac 0.5 180
vout otao vref 0
vservop servop vref 0
vservon servon vref 0
* the capacitors' top plates and the feedback node at VREF, so that Cin and Cf
* load the driven inputs only
xcore vdd 0 vref vref vref otao vref ap an pbr nbr nbf pbf emg servop servon exg_core
* starting levels, typed out by scripts/hints.py
.include $ROOT/benches/hints/core_gm.spice

.control
set num_threads=1
* Newton, with gmin and source stepping, and no settling transient
optran 1 1 1 0 0 0
op
let offset_na = i(vout) * 1e9
echo "offset_current_na = $&offset_na"
ac lin 1 1 1
let gm_ns = real(i(vout) / (v(ap) - v(an))) * 1e9
echo "gm_ns = $&gm_ns"
.endc
.end
