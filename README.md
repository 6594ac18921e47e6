# Konlad

Konlad is a 10-bit, 50 kS/s single-ended SAR ADC hard macro for the sensor channel of an
industrial controller. It is built in IHP SG13G2 with sg13_lv devices for 1.14 to 1.26 V
and -40 to 105 C, and it has production trim of offset and gain. The DAC is a two-level
resistor string with no buffer, the comparator is a sampler on MIM capacitors followed by
three auto-zeroed preamps and a dynamic latch, and a 13-clock SAR controller in
SystemVerilog runs the conversion from a 650 kHz clock. The references are VREFL = 0.2 V
and VREFH = 1.0 V, so one LSB is 781 uV. The architecture follows "Design and
Implementation of a 10-bit SAR ADC" (H. Abdul Majid and R. Musa), ported to SG13G2.
The string is drawn by a klayout.db script (315.6 x 465.0 um) and every bench that uses it
simulates its extracted netlist. The other blocks are schematics so far.

```
 VIN --1k--[TG sampler]--+ Cin  +-----+   +-----+   +-----+   +-------+
                 VDAC ---+------| A1  |-C-| A2  |-C-| A3  |-C-| latch |--> COMP
 VREFL/VDAC ---[switch]--+ Cg   |     |   |     |   |     |   | + SR  |
 VA/VB --------[switch]--- Cr --|     |   +-----+   +-----+   +-------+
                                +-----+     (C = offset storage capacitors)

 VREFH -[gain selector]-[gain ladder]-[4 x 16 rppd coarse array]- VREFL
     column switches -> row buses -> row switches -> 16-unit rhigh fine string
     fine selector -> VDAC      offset sub-ladder over segment 0 -> VA, VB

 CLK RST_N STCONV TRIM_OFFSET TRIM_GAIN COMP -> konlad_sar -> AZ SAMPLE CONV COL ROW FINE
                                                GAIN_SEL OFFSET_CODE DOUT EOC
```

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | | 1.14 to 1.26 V |
| VREFH, VREFL | input | analog | references, 1.0 V and 0.2 V, driven through at most 10 Ohm; about 30 uA flows between them |
| VIN | input | analog | converter input, through 1 kOhm from its source; inputs beyond the references saturate |
| IBIAS | input | analog | 5 uA bench current into the bias mirror |
| CLK | input | digital | 650 kHz conversion clock |
| RST_N | input | digital | asynchronous reset, active low |
| STCONV | input | digital | start of conversion, sampled on the falling clock edge; held high it gives 50 kS/s |
| TRIM_OFFSET[3:0], TRIM_GAIN[3:0] | input | digital | production trim words, 8 is nominal |
| DOUT[9:0] | output | digital | code, valid from EOC until the next EOC |
| EOC | output | digital | high for the last of the 13 cycles of a conversion |

## Results

Every figure below comes from schematic simulation (transistors for every analog block,
the logic running in ngspice by d_cosim) in the CI run of 2026-12-24 (`make test`, which
calls `signoff run signoff/konlad.toml`). Nothing here comes from an extracted layout,
because the string is not drawn yet, or from the model, which is not built yet.
Open items are in signoff/pending.

| Figure | Limit | Result | Where |
|---|---|---|---|
| Eight DC inputs after trim, worst error | 1 LSB | 0 LSB | tt |
| Eight DC inputs with the typical words, worst error | 2 LSB | 0, 0 and 1 LSB | tt, ss_cold, ff_hot |
| VDD current at 50 kS/s | 200 uA | 48.9 uA | tt |
| Wrong decisions at +/-390 uV, 20 mismatch samples | 0 | 0, 0 and 1 (4 of 20 samples at ff_hot) | tt, ss_cold, ff_hot; open |
| Worst coarse-row step settled to 0.25 LSB | 700 ns | 641 ns | ss_cold |
| CMFB phase margin, worst of the three preamps | 60 deg | 67.2 deg | ss_cold |
| Bias start-up from VDD at 90 % | 20 us | 0.93 us | ss_cold |
| Preamp-chain input noise from .noise (stretch, an estimate) | 100 uV | 72 to 104 uV | 104 uV at ff_hot |
| Offset and gain error before trim | | 0.61 and 0.29 LSB | tt |
| Offset and gain error after trim | | 0.14 and -0.29 LSB | tt |
| Reference current through the string | 40 uA | 27.0 to 32.1 uA | over corners |
| Fine string in coarse units | 160 | 1143 to 2627 | over corners |
| Extra step at a segment boundary | 0.1 LSB | 0.046 LSB | ss_cold |
| Endpoint INL of the coarse nodes, 20 mismatch samples | 0.5 LSB | 0.38 LSB | tt |
| DNL, INL, missing codes, model agreement, SFDR | | not measured (no model yet) | |

The trim words found at tt and 27 C are offset 9 and gain 9
(trim/words, written by `make trim`).

One whole-converter conversion, with the power-up and idle time before it, costs 51 s
of CPU at tt and 56 s at ss_cold (`signoff sim` of the convert bench with a single input
at code 512, on the same netlists as CI). A run of several conversions costs about 67 s
for each (supply bench at tt, three conversions, 202 s).

Wall time of each bench in the same CI run, from the first to the last file written in
its run folders, with `signoff run` sharing 8 cores among them:

| Bench | Runs | Wall time |
|---|---|---|
| trim | 1 (up to six ngspice runs inside) | 19.1 min |
| comparator | 60 (3 corners x 20 samples) | 9.9 min |
| supply | 1 | 8.1 min |
| convert | 3 | 6.1 min |
| string_dc | 23 | 3.9 min |
| settling | 1 | 1.2 min |
| startup | 3 | 0.2 min |
| cmfb | 3 | 0.1 min |
| noise | 3 | under 0.1 min |

The whole CI run took 19 minutes of wall time and 131 minutes of CPU.

## Set-up

The machine must provide ngspice 45 with the d_cosim Icarus bridge, Icarus Verilog with
its simulation library, KLayout with its Python module (named by `$PYTHON_EXE`), Magic
and netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that
this project needs and does not ship. `.ci/run` installs the remaining Debian packages
(make, python3) and checks that the rest is there. No Python package beyond the standard
library and the KLayout module is used.

```
make signoff    # builds the logic, draws and extracts the string, runs signoff run on every configuration in signoff/
make test       # the RTL tests, the trim cases, the script tests and the layout rule measurement, then sign-off
```

`make trim` reruns the trim bench at tt and rewrites trim/words. `make crossings` runs the
shortest bench of every block at three crossings of the corners, outside CI. `signoff sim
signoff/konlad.toml BENCH --corner tt` runs one bench at one corner.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list (signoff/pending), which CI
prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: konlad_string (generated by konlad_string.py), konlad_frontend, konlad_preamp, konlad_latch, konlad_bias, and the levels above them (konlad_comparator, konlad_adc) |
| layout/ | the string's layout script, the reduction of its extraction for simulation, the rule measurement (LU.b and wide-metal spacing) and the plot script |
| rtl/ | konlad_sar, its d_cosim wrapper, and konlad_trim (the trim computation) |
| benches/ | ngspice decks, the whole-converter bench script (adc.py) and the waveform measurements (measure.py) |
| signoff/ | konlad.toml (every locked row, kind models) and string.toml (the drawn string, kind analog), the locked limits they include, and the pending list |
| crossings/ | the crossing corners for `make crossings` |
| tests/ | Icarus testbenches, unit tests of the scripts, trim cases (tests/cases/trim) and planted faults (tests/faults) |
| trim/ | the production trim words, generated |
| doc/ | design review table, design notes and plots |
