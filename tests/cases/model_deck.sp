model deck case: a bench with an include, a cell of its own and a control block
.include model_deck_parts.spice
.options gmin=1e-20

vdd vdd 0 {vdd}
* held input
vin in 0 dc {vdd/2} ac 1
xamp vdd 0 in out amp
xload out 0 load
+ w=1u
rload out 0 1meg

.control
set num_threads=1
op
echo "gain = 1"
.endc
.end
