pseudo-resistor resistance
* the element carries femtoamperes at 0 C, and 50 mV across it drives about 0.03 fA, so the
* junction shunt and the current tolerance sit far below that; the sparse solver's Newton
* stalls there, KLU's converges
.options gmin=1e-20 itl1=500 abstol=1e-18 klu

vb b 0 {vdd/2}
va a_ref 0 dc {vdd/2} ac 1
vstep a a_ref dc 0
x1 a b 0 pseudo_res
* the middle node between two femtosiemens channels, near its level in every step
.nodeset v(x1.mid)={vdd/2}

.control
set num_threads=1
save i(va)

op
ac lin 1 1u 1u
let r_ac = real(1/mag(i(va)))
set r_small = "$&r_ac"

alter vstep dc=0.05
op
let r_up = 0.05/(-i(va))
set r_up = "$&r_up"

alter vstep dc=-0.05
op
let r_down = -0.05/(-i(va))
let r_up = $r_up
let r50 = r_up
if r_down < r_up
  let r50 = r_down
end

let r_tohm = $r_small*1e-12
let r50_tohm = r50*1e-12
let fl_hz = 1/(2*pi*$r_small*400e-15)
echo "r_tohm = $&r_tohm"
echo "r50_tohm = $&r50_tohm"
echo "fl_hz = $&fl_hz"
.endc
.end
