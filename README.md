# tsense

`tsense` is a skin-temperature sensor front end in IHP SG13G2 for a wearable patch chip.
It gives the chip's ADC a differential voltage that rises with temperature along a
fitted line of 97.79 mV at 0 C and 377.9 uV/C at typical, from 0 to 70 C on a 1.08 to
1.32 V supply. Two npn13G2 stacks
of 64 and 512 instances carry equal currents and set delta-VBE. An NMOS differential
pair with diode-connected NMOS loads of the same length amplifies it about 1.97 times,
and the loads drive the ADC's 2 pF sampling capacitors directly. The pair's tail comes
from a MOS-only self-cascode reference of the pair's own device type and length, so the
pair's inversion level, and with it the gain, holds over temperature and process.

```
          vdd ──────────────┬────────────────────────────────┬──────────────┐
                            │                                │              │
 en ──► tsense_bias         │ ibe1, ibe8 (3 uA each)         │ load_gate    │
        rhigh beta multiplier ─────► npn x64   npn x512      │              │
        and its start-up            (shared emitter lift)    ▼              │
        self-cascode reference      vbe1 ──► NMOS pair ◄── vbe8             │
        and its start-up                     diode loads and trim ◄── trim[3:0]
        load gate limiter ── load_gate       │          │
                  itail (2 uA) ──► tail mirror with replica, 10 uA
                                             ▼          ▼
                                            outn       outp ──► ADC, 2 pF each
                                   tsense_core
```

The datasheet is `doc/datasheet.rst`. Design details are in `doc/design.rst`, the review
of the plan in `doc/design_review.rst`, the drawn blocks in `doc/layout.rst`, and the
failures met while designing in `doc/design_notes.rst`. `model/tsense.sv` is the
real-number SystemVerilog model, whose parameters the model bench fits from block runs.

## Views

| View | File | Made by |
|---|---|---|
| netlist | `spice/tsense.spice` with `spice/tsense_bias.spice` and `spice/tsense_core.spice` | hand-written |
| GDS | `build/gds/tsense.gds`, with each block's own GDS beside it | `make layout` (`layout/tsense.py` on both blocks' scripts) |
| LEF abstract | `build/lef/tsense.lef` | `make layout` (Magic's `lef write` in `layout/lef.tcl`) |
| symbol | `xschem/tsense.sym` | hand-written, netlisted by `tests/test_symbol.py` in `make unit` |
| model | `model/tsense.sv` with `model/typical/tsense_parameters.svh` | hand-written, checked in Icarus by `make model-test` and in Verilator by `make model-verilator` |
| extracted netlist | `build/extracted/tsense.spice` | `signoff extract signoff/tsense_macro.toml` after `make layout` |

The macro is 520.1 x 444.4 um (231108 um2). Its pins are 0.8 um wide on Metal3 at its
lower edge, and it draws Metal1 to Metal4 over its area and Metal5 and TopMetal1 only at
the bias block's capacitor, so the chip's router may cross it on Metal5 and above away
from the capacitor. `doc/layout.rst` gives the pins' positions and the floor plan.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | analog supply |
| vss | ground | 0 V | ground and substrate |
| en | input | static CMOS on vdd | high enables, low takes every current to zero |
| trim[3:0] | input | static CMOS on vdd | a high bit switches its load fingers off on both sides, code 1000 is nominal, one step is 0.75 to 1.1 % of gain |
| outp, outn | output | about 0.64 to 0.79 V at typical | outp - outn is 97.79 mV + 377.9 uV/C x T at typical, with each corner's line in the datasheet, outp on the eight-unit side |

## Results

Figures from `signoff run` on `signoff/tsense.toml`, `signoff/tsense_bias.toml`,
`signoff/tsense_core.toml` and `signoff/tsense_macro.toml` in a `.ci/run` on a clean clone
at commit ea1f24d, with both blocks simulated from their extracted layouts (wiring
capacitance only) and, in the macro's configuration, the whole macro extracted as one
layout, before trim at code 1000. The worst case is taken over the corners that each row
names, at 0, 37 and 70 C where the row sweeps temperature. All four configurations end in
SIGNOFF PASS.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical, temperature error at typical | at most 5 C | 2.12 C | typical, 70 C | met |
| function, temperature error at every corner | at most 15 C | 5.70 C | fast_hot, 70 C | met |
| nonlinearity, 0 to 70 C | at most 0.5 C | 0.160 C | fast_hot | met |
| gain against the typical 37 C value | within 3 % | +1.41 % | fast_hot, 0 C | met |
| gain_reference | within 0.3 % | +0.024 % | typical, 37 C | met |
| supply_shift, 1.08 to 1.32 V at 37 C | at most 4 C | 1.76 C | fast_hot | met |
| mismatch sigma, 30 fixed seeds | at most 3 C | 2.47 C | typical | met |
| settling after enable | at most 20 us | 16.8 us | slow_cold, 70 C | met |
| supply_current at 1.2 V and 37 C | at most 40 uA | 36.0 uA | typical | met |
| model_agreement, model against the extracted blocks, 0 to 70 C | at most 0.2 C | 0.0032 C | typical | met |
| model_supply_agreement, over the supply and the trim codes | at most 0.2 C | 0.089 C | typical | met |
| noise, 1 Hz to 1 kHz (stretch) | at most 0.05 C rms | 0.020 C rms | typical | met |
| lone_npn_spread, one npn13G2 at 3 uA (stretch) | at least 1 mV | 2.53 mV | typical, 30 seeds | shown |
| limiter_stability, ringing after a load step | at most 25 % | 1.62 % | fast_hot, 37 C | met |
| shutdown_current with en low (the project's row) | at most 100 nA | 81.1 nA | fast_hot, 70 C | met |
| core_gain, the drawn core alone | within 3 % | +1.41 % | fast_hot, 0 C | met |
| bias_startup, settling after en with the supply up | at most 20 us | 16.9 us | slow_cold, 70 C | met |
| macro_startup, the same on the macro drawn whole | at most 20 us | 16.9 us | slow_cold, 70 C | met |

The gain row ranges from -1.28 % at slow_cold and 70 C to +1.41 %. The mismatch row's
seeds draw afresh on the extracted netlists, whose MOS fingers are separate devices. 200
samples at each of seeds 1001 and 2002 on both extracted blocks give 2.106 and 2.196 C
(`make mismatch-spread` at commits de96418 and 2919068, recorded in `doc/design.rst`), so
the row holds with margin beside its 2.47 C. The lone npn13G2 instance shows the kit's own
spread per instance beside the mismatch row.

After a trim at 37 C and 1.2 V, the trim search record (`make trim-search` at 6fed827, 160
mismatch samples on both extracted blocks) meets the goal of 0.1 C over 30 to 45 C at the
trim supply in all 100 typical samples, whose largest error is 0.095 C, in 22 of 30 at the
slow_cold process and in 27 of 30 at the fast_hot process. With the same trim the parts read
up to 2.46 C low at 1.08 V and 0.87 C high at 1.32 V. The datasheet gives these figures
beside the model's.

The planted fault `reference_kick_dead`, which patches the bias block's schematic and
layout script alike, is caught by the start-up row on the extracted block (60.995 us),
`trim_bus_reversed` by the model's agreement (20.8 C), `emitter_finger_swapped` in the
bias block's layout by LVS, and in the core's own configuration `trim_finger_swapped` by
the core_gain row (-6.85 %) and `npn_position_swapped` by LVS. In the macro's configuration
`load_gate_via_missing`, a strap without its via onto the core, is caught by LVS, and
`itail_strap_missing`, which leaves out the `itail` strap in the top-level netlist and the
macro script alike, by macro_startup (60.995 us). Both drawn blocks and the macro pass DRC
and LVS, and the macro's LEF passes the sign-off's check against its layout. The macro's
start-up agrees with the bias block's row within 0.013 us at every corner and
temperature, and the top level adds 5 to 19 fF to the nets that it joins.

After an ADC reset of the 2 pF loads, outp - outn takes 1.5 to 2.45 us to return within
0.1 C (sampling bench, in the datasheet), so the ADC should track for at least 2.5 us.

That `.ci/run` took 2626 s (43.8 minutes) on this machine's 8 cores. The unit tests took
51 s, the model's benches and the layouts about a minute, and `signoff/tsense.toml` 2157 s
in its rows and 305 s in its model fault, which is the run's longest path. Beside it on two
cores the configurations of the bias block, the core and the macro took 13, 19 and 10
minutes one after another. A run at 8eb811e, before two mends of the model's bench and the
macro script that change no figure, took 2928 s the same way and gave the same values.csv.
A first clean-clone run at 0d83083, with the four configurations one after another, gave
the same values.csv in all four and took 3654 s
(60.9 minutes), 2225 s of it in the rows of `signoff/tsense.toml` and 344 s in its model
fault. Those rows had taken 1146 s in the run at 8b84295, which took 1677 s in all and
gave the same worst figure in every row, so the benches ran about twice as long on this
machine. The specification's aim of 30 minutes is not met here.

The pending list holds two items of the project's own: the rule script below, and the
supply sweep at ff, 70 C with the passives at bcs, which finds no operating point within
its bound at a crossing that the supply row does not run.

## Use

The sign-off needs the `signoff` command on PATH, with ngspice and the IHP SG13G2 kit
under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which every run prints.

```sh
make        # the layouts, then the enable, sense and gain benches at the typical corner
make test   # figure, model and symbol tests, the model's bench in Icarus and Verilator, the layouts and LEF, then signoff run on every configuration in signoff/
```

Other targets run outside CI. The records in `doc/records/` give each one's command,
commit and result, and `doc/design.rst` gives the others':

| Target | Runs |
|---|---|
| `make headroom` | saturation margins at slow and fast, 0 and 70 C, trim 0000, 1000 and 1111, schematic |
| `make mismatch-spread` | 200 mismatch samples at each of seeds 1001 and 2002, both blocks extracted |
| `make mismatch-budget` | 200 mismatch samples at seed 3003 with one device group drawing mismatch at a time, in copies under build/, written to `doc/records/mismatch_budget.txt` |
| `make -j 3 crossings` | the short benches and the enable bench at the 16 crossings of process, supply, temperature and passives |
| `make layout-plot` | the pictures of the macro's and both blocks' layouts in `doc/img/` |
| `make noise-spectrum` | output noise density from 0.1 Hz to 100 kHz and its integral from 1 Hz to 1 kHz at the typical corner, drawn core, written to `doc/records/noise_spectrum.txt` |
| `make -j 3 model-parameters` | the model bench at each corner, whose parameters go to build/model/parameters/ and, for typical, to `model/typical/` |
| `make linearity` | the model's output and nonlinearity from 0 to 70 C in 0.5 C steps at every trim code and corner, written to `doc/records/linearity.txt` |
| `make trim-search` | the trim bench on 100 mismatch samples at typical and 30 each at the processes of slow_cold and fast_hot, both blocks extracted, written to `doc/records/trim_search.txt` |
| `make trimmed` | the trim bench's search and figures on 1000 mismatch samples of the model at each corner's parameters, written to `doc/records/trimmed.txt` |
| `make plots RUN=build/signoff/tsense/spec` | the datasheet's plots in `doc/img/` from the spec folder of a `signoff run`, with matplotlib |

`make test` also runs `model/tsense_tb.sv`, the model's self-checking bench, in Icarus
Verilog (`iverilog -g2012`) and in Verilator (`verilator --binary --timing`), and netlists
the symbol with xschem in batch mode. `.ci/run` installs Icarus, Verilator and xschem
where they are missing.

The specification asks for a script of the project's own that measures the latch-up tie
distance (LU.b) and the wide-line spacing of the drawn blocks. That requirement is not
met, and it stands in the pending list. The sign-off's DRC runs both rules from the kit's
deck, and the project writes no second check of what the sign-off checks.
