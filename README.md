# tsense

`tsense` is a skin-temperature sensor front end in IHP SG13G2 for a wearable patch chip.
It gives the chip's ADC a differential voltage proportional to absolute temperature,
0.360 mV/C x (T + 273.15), from 0 to 70 C on a 1.08 to 1.32 V supply. Two npn13G2 stacks
of 48 and 384 instances carry equal currents and set delta-VBE. An NMOS differential
pair with diode-connected NMOS loads of the same length amplifies it about 1.97 times,
and the loads drive the ADC's 2 pF sampling capacitors directly. The pair's tail comes
from a MOS-only self-cascode reference of the pair's own device type and length, so the
pair's inversion level, and with it the gain, holds over temperature and process.

```
          vdd ──────────────┬────────────────────────────────┬──────────────┐
                            │                                │              │
 en ──► tsense_bias         │ ibe1, ibe8 (3 uA each)         │ load_gate    │
        rhigh beta multiplier ─────► npn x48   npn x384      │              │
        and its start-up            (shared emitter lift)    ▼              │
        self-cascode reference      vbe1 ──► NMOS pair ◄── vbe8             │
        and its start-up                     diode loads and trim ◄── trim[3:0]
        load gate limiter ── load_gate       │          │
                  itail (2 uA) ──► tail mirror with replica, 10 uA
                                             ▼          ▼
                                            outn       outp ──► ADC, 2 pF each
                                   tsense_core
```

Design details are in `doc/design.rst`, the review of the plan in
`doc/design_review.rst`, and the failures met while designing in `doc/design_notes.rst`.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | analog supply |
| vss | ground | 0 V | ground and substrate |
| en | input | static CMOS on vdd | high enables, low takes every current to zero |
| trim[3:0] | input | static CMOS on vdd | a high bit switches its load fingers off on both sides, code 1000 is nominal, one step is 0.75 to 1.1 % of gain |
| outp, outn | output | 0.64 to 0.79 V at typical | outp - outn is 0.360 mV/C x (T + 273.15), outp on the eight-unit side |

## Results

RESULTS-TABLE

## Use

The sign-off needs the `signoff` command on PATH, with ngspice and the IHP SG13G2 kit
under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which every run prints.

```sh
make        # enable, sense and gain benches at the typical corner
make test   # figure tests, then signoff run on every configuration in signoff/
```

`make headroom` prints the saturation margins at slow and fast, 0 and 70 C and trim
0000, 1000 and 1111, and `make mismatch-spread` runs 100 mismatch samples.
