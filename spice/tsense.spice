.subckt tsense vdd vss en trim3 trim2 trim1 trim0 outp outn
xbias vdd vss en ibe1 ibe8 itail load_gate tsense_bias
xcore vdd vss load_gate ibe1 ibe8 itail trim3 trim2 trim1 trim0 outp outn tsense_core
.ends tsense
