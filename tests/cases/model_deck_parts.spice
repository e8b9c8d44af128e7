* the deck's own copy of the cell, and a part that is no cell
.subckt amp VDD VSS IN OUT
rin IN OUT 1k
.subckt inner A B
rinner A B 1
.ends inner
.ends amp
.subckt load A B w=1u
rl A B 10k
.ends load
