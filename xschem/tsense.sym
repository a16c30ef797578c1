v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** tsense is defined in spice/tsense.spice"
}
V {}
S {}
E {}
L 4 -70 -90 70 -90 {}
L 4 70 -90 70 90 {}
L 4 70 90 -70 90 {}
L 4 -70 90 -70 -90 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -92.5 -62.5 -87.5 -57.5 {name=en dir=in sim_pinnumber=3}
B 5 -92.5 -22.5 -87.5 -17.5 {name=trim3 dir=in sim_pinnumber=4}
B 5 -92.5 -2.5 -87.5 2.5 {name=trim2 dir=in sim_pinnumber=5}
B 5 -92.5 17.5 -87.5 22.5 {name=trim1 dir=in sim_pinnumber=6}
B 5 -92.5 37.5 -87.5 42.5 {name=trim0 dir=in sim_pinnumber=7}
B 5 87.5 -22.5 92.5 -17.5 {name=outp dir=out sim_pinnumber=8}
B 5 87.5 17.5 92.5 22.5 {name=outn dir=out sim_pinnumber=9}
T {vdd} -10 -86 0 0 0.2 0.2 {}
T {vss} -10 74 0 0 0.2 0.2 {}
T {en} -64 -66 0 0 0.2 0.2 {}
T {trim3} -64 -26 0 0 0.2 0.2 {}
T {trim2} -64 -6 0 0 0.2 0.2 {}
T {trim1} -64 14 0 0 0.2 0.2 {}
T {trim0} -64 34 0 0 0.2 0.2 {}
T {outp} 64 -26 0 1 0.2 0.2 {}
T {outn} 64 14 0 1 0.2 0.2 {}
T {@symname} -35 52 0 0 0.3 0.3 {}
T {@name} 10 -112 0 0 0.2 0.2 {}
