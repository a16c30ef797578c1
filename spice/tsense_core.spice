.subckt tsense_npn_row base emitter vss
xq1 base base emitter vss npn13G2 Nx=1
xq2 base base emitter vss npn13G2 Nx=1
xq3 base base emitter vss npn13G2 Nx=1
xq4 base base emitter vss npn13G2 Nx=1
xq5 base base emitter vss npn13G2 Nx=1
xq6 base base emitter vss npn13G2 Nx=1
xq7 base base emitter vss npn13G2 Nx=1
xq8 base base emitter vss npn13G2 Nx=1
.ends tsense_npn_row

.subckt tsense_core vdd vss load_gate ibe1 ibe8 itail trim3 trim2 trim1 trim0 outp outn

* one-unit stack
xone1 ibe1 emitter vss tsense_npn_row
xone2 ibe1 emitter vss tsense_npn_row
xone3 ibe1 emitter vss tsense_npn_row
xone4 ibe1 emitter vss tsense_npn_row
xone5 ibe1 emitter vss tsense_npn_row
xone6 ibe1 emitter vss tsense_npn_row
xone7 ibe1 emitter vss tsense_npn_row
xone8 ibe1 emitter vss tsense_npn_row

* eight-unit stack
xeight1 ibe8 emitter vss tsense_npn_row
xeight2 ibe8 emitter vss tsense_npn_row
xeight3 ibe8 emitter vss tsense_npn_row
xeight4 ibe8 emitter vss tsense_npn_row
xeight5 ibe8 emitter vss tsense_npn_row
xeight6 ibe8 emitter vss tsense_npn_row
xeight7 ibe8 emitter vss tsense_npn_row
xeight8 ibe8 emitter vss tsense_npn_row
xeight9 ibe8 emitter vss tsense_npn_row
xeight10 ibe8 emitter vss tsense_npn_row
xeight11 ibe8 emitter vss tsense_npn_row
xeight12 ibe8 emitter vss tsense_npn_row
xeight13 ibe8 emitter vss tsense_npn_row
xeight14 ibe8 emitter vss tsense_npn_row
xeight15 ibe8 emitter vss tsense_npn_row
xeight16 ibe8 emitter vss tsense_npn_row
xeight17 ibe8 emitter vss tsense_npn_row
xeight18 ibe8 emitter vss tsense_npn_row
xeight19 ibe8 emitter vss tsense_npn_row
xeight20 ibe8 emitter vss tsense_npn_row
xeight21 ibe8 emitter vss tsense_npn_row
xeight22 ibe8 emitter vss tsense_npn_row
xeight23 ibe8 emitter vss tsense_npn_row
xeight24 ibe8 emitter vss tsense_npn_row
xeight25 ibe8 emitter vss tsense_npn_row
xeight26 ibe8 emitter vss tsense_npn_row
xeight27 ibe8 emitter vss tsense_npn_row
xeight28 ibe8 emitter vss tsense_npn_row
xeight29 ibe8 emitter vss tsense_npn_row
xeight30 ibe8 emitter vss tsense_npn_row
xeight31 ibe8 emitter vss tsense_npn_row
xeight32 ibe8 emitter vss tsense_npn_row
xeight33 ibe8 emitter vss tsense_npn_row
xeight34 ibe8 emitter vss tsense_npn_row
xeight35 ibe8 emitter vss tsense_npn_row
xeight36 ibe8 emitter vss tsense_npn_row
xeight37 ibe8 emitter vss tsense_npn_row
xeight38 ibe8 emitter vss tsense_npn_row
xeight39 ibe8 emitter vss tsense_npn_row
xeight40 ibe8 emitter vss tsense_npn_row
xeight41 ibe8 emitter vss tsense_npn_row
xeight42 ibe8 emitter vss tsense_npn_row
xeight43 ibe8 emitter vss tsense_npn_row
xeight44 ibe8 emitter vss tsense_npn_row
xeight45 ibe8 emitter vss tsense_npn_row
xeight46 ibe8 emitter vss tsense_npn_row
xeight47 ibe8 emitter vss tsense_npn_row
xeight48 ibe8 emitter vss tsense_npn_row
xeight49 ibe8 emitter vss tsense_npn_row
xeight50 ibe8 emitter vss tsense_npn_row
xeight51 ibe8 emitter vss tsense_npn_row
xeight52 ibe8 emitter vss tsense_npn_row
xeight53 ibe8 emitter vss tsense_npn_row
xeight54 ibe8 emitter vss tsense_npn_row
xeight55 ibe8 emitter vss tsense_npn_row
xeight56 ibe8 emitter vss tsense_npn_row
xeight57 ibe8 emitter vss tsense_npn_row
xeight58 ibe8 emitter vss tsense_npn_row
xeight59 ibe8 emitter vss tsense_npn_row
xeight60 ibe8 emitter vss tsense_npn_row
xeight61 ibe8 emitter vss tsense_npn_row
xeight62 ibe8 emitter vss tsense_npn_row
xeight63 ibe8 emitter vss tsense_npn_row
xeight64 ibe8 emitter vss tsense_npn_row

* emitter lift
* Keep the lift near 40 mV. Without it the tail falls below 3 UT of margin at slow and
* 70 C, and a 100 mV lift raises the pair gates so far that xpair1 loses its margin at
* slow, 0 C and 1.08 V.
xlift emitter vss vss rhigh w=0.5u l=2u b=0 ; 6.7 kOhm, 40 mV at 6 uA and 37 C

* input pair
xpair1 outn ibe1 tail vss sg13_lv_nmos w=240u l=25u ng=40 ; 6000 um2, gm/ID 19 and 25 at 37 C, so the loads need less overdrive for the gain
xpair8 outp ibe8 tail vss sg13_lv_nmos w=240u l=25u ng=40 ; same as xpair1

* diode loads
* Draw the fixed loads as wide fingers. A 0.5 um finger of this length has a threshold
* about 30 mV above an 8 um finger, and the pair needs that headroom at slow and cold.
xload1 load_gate load_gate outn vss sg13_lv_nmos w=15.93u l=25u ng=2 ; with 3.5 um of trim on, 111.7 mV at 37 C
xload8 load_gate load_gate outp vss sg13_lv_nmos w=15.93u l=25u ng=2 ; same as xload1

* trim fingers
* A high trim bit turns its fingers off, so each code step up raises the gain.
xtrim_outn0 load_gate gate_outn0 outn vss sg13_lv_nmos w=0.5u l=25u ng=1 ; one unit, about 1 % of gain
xtrim_outn1 load_gate gate_outn1 outn vss sg13_lv_nmos w=1u l=25u ng=2 ; two units
xtrim_outn2 load_gate gate_outn2 outn vss sg13_lv_nmos w=2u l=25u ng=4 ; four units
xtrim_outn3 load_gate gate_outn3 outn vss sg13_lv_nmos w=4u l=25u ng=8 ; eight units
xtrim_outp0 load_gate gate_outp0 outp vss sg13_lv_nmos w=0.5u l=25u ng=1 ; one unit, about 1 % of gain
xtrim_outp1 load_gate gate_outp1 outp vss sg13_lv_nmos w=1u l=25u ng=2 ; two units
xtrim_outp2 load_gate gate_outp2 outp vss sg13_lv_nmos w=2u l=25u ng=4 ; four units
xtrim_outp3 load_gate gate_outp3 outp vss sg13_lv_nmos w=4u l=25u ng=8 ; eight units

* trim drivers
* Each driver runs between load_gate and its own output, so an off finger has its gate
* on its source and an on finger has its gate on load_gate like the load. The finger gates draw
* no current, so the driver size is uncritical.
xpull_up_outn0 gate_outn0 trim0 load_gate vdd sg13_lv_pmos w=0.5u l=0.5u
xpull_down_outn0 gate_outn0 trim0 outn vss sg13_lv_nmos w=0.5u l=0.5u
xpull_up_outn1 gate_outn1 trim1 load_gate vdd sg13_lv_pmos w=0.5u l=0.5u
xpull_down_outn1 gate_outn1 trim1 outn vss sg13_lv_nmos w=0.5u l=0.5u
xpull_up_outn2 gate_outn2 trim2 load_gate vdd sg13_lv_pmos w=0.5u l=0.5u
xpull_down_outn2 gate_outn2 trim2 outn vss sg13_lv_nmos w=0.5u l=0.5u
xpull_up_outn3 gate_outn3 trim3 load_gate vdd sg13_lv_pmos w=0.5u l=0.5u
xpull_down_outn3 gate_outn3 trim3 outn vss sg13_lv_nmos w=0.5u l=0.5u
xpull_up_outp0 gate_outp0 trim0 load_gate vdd sg13_lv_pmos w=0.5u l=0.5u
xpull_down_outp0 gate_outp0 trim0 outp vss sg13_lv_nmos w=0.5u l=0.5u
xpull_up_outp1 gate_outp1 trim1 load_gate vdd sg13_lv_pmos w=0.5u l=0.5u
xpull_down_outp1 gate_outp1 trim1 outp vss sg13_lv_nmos w=0.5u l=0.5u
xpull_up_outp2 gate_outp2 trim2 load_gate vdd sg13_lv_pmos w=0.5u l=0.5u
xpull_down_outp2 gate_outp2 trim2 outp vss sg13_lv_nmos w=0.5u l=0.5u
xpull_up_outp3 gate_outp3 trim3 load_gate vdd sg13_lv_pmos w=0.5u l=0.5u
xpull_down_outp3 gate_outp3 trim3 outp vss sg13_lv_nmos w=0.5u l=0.5u

* tail mirror
* The replica cannot saturate because the mirror gate sits below the tail node. Run it
* at the pair's current density from ibe1 so that its triode drop stays small. The
* mirror drain then sits within 19 mV of the tail node at slow and 55 to 90 mV below it
* at fast.
xreplica itail ibe1 mirror vss sg13_lv_nmos w=96u l=25u ng=16 ; the pair current density at the mirror current
xmirror mirror itail vss vss sg13_lv_nmos w=8u l=25u ng=2 ; 2 tail fingers, ratio 1 to 5
xtail tail itail vss vss sg13_lv_nmos w=40u l=25u ng=10 ; balances its own headroom at 70 C against the mirror's

.ends tsense_core
