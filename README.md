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
| CLK_ANALOG | input | analog | the latch's clock, through 1 kOhm that stands for the latch's clock buffer until it is built; driven with CLK's edges |
| RST_N | input | digital | asynchronous reset, active low |
| STCONV | input | digital | start of conversion, sampled on the falling clock edge; held high it gives 50 kS/s |
| TRIM_OFFSET[3:0], TRIM_GAIN[3:0] | input | digital | production trim words, 8 is nominal |
| DOUT[9:0] | output | digital | code, valid from EOC until the next EOC |
| EOC | output | digital | high for the last of the 13 cycles of a conversion |

## Results

Every figure below comes from one run of `bash .ci/run`, which runs `make test`, on a clean clone
of commit 9976b68 on 2026-12-26, on 8 cores (called the 8-core run below), unless its row names
another run.
signoff/string.toml ended SIGNOFF PASS there, and signoff/konlad.toml SIGNOFF OPEN: its one
failing row is the project's own limit on the comparator's memory of a conversion's history,
missed at ff_hot and listed in signoff/pending. The
string is simulated as its extracted layout (Magic's capacitance extraction, reduced for
simulation) and every other analog block as its schematic, with the logic running in ngspice
by d_cosim. Rows marked model come from the real-number model (model/konlad_model.sv), fed by
block runs of the extracted string and the schematic comparator at the same corner and
mismatch sample. Open items are in signoff/pending, and doc/datasheet.rst describes the
converter for an integrator.

| Figure | Limit | Result | Margin | Where | Netlist |
|---|---|---|---|---|---|
| Worst DNL, 20 mismatch samples a corner | 0.5 LSB | 0.100 to 0.200 LSB | 0.300 LSB | ff_hot | model, extracted string |
| Missing codes, 20 mismatch samples a corner | 0 | 0 | | every corner | model, extracted string |
| Worst INL after trim, endpoint fit, 20 mismatch samples a corner | 1 LSB | 0.350 to 0.654 LSB | 0.346 LSB | ff_hot | model, extracted string |
| Worst DNL without mismatch | 0.5 LSB | 0.050 LSB | 0.450 LSB | tt | model, extracted string |
| Eight DC inputs, worst model code minus transistor code | 1 LSB | 0 at every corner | 1 LSB | every corner | model and extracted string |
| Pairs a quarter LSB either side of the model's transitions into codes 2, 400, 511, 512, 513 and 1022 whose transistor codes differ from the model's (project row) | 0 | 0 at every corner | | every corner | model and extracted string |
| Difference between the trip points of a deciding trial after different SAR histories (project row) | 78 uV | 24.1, 6.7 and 91.6 uV at tt, ss_cold and ff_hot | missed by 13.6 uV, pending | ff_hot | schematic |
| SFDR, coherent 4096-point sine (stretch) | 68 dB | 81.18 to 83.24 dB | 13.18 dB | ff_hot | model, extracted string |
| Eight DC inputs at the code centres 3, 130, 255, 256, 511, 512, 768 and 1020 after trim, worst error | 1 LSB | 0 LSB | 1 LSB | tt | extracted string |
| Eight DC inputs at the code centres 3, 130, 255, 256, 511, 512, 768 and 1020 with the typical words, worst error | 2 LSB | 0 at every corner | 2 LSB | every corner | extracted string |
| VDD current at 50 kS/s | 200 uA | 48.73 uA | 151 uA | tt | extracted string |
| Wrong decisions at +/-390 uV, 20 mismatch samples, in the bench's first order and with every trial alternating a 0.4 V decision and a test | 0 | 0 at every corner | | every corner | schematic |
| Worst coarse-row step settled to 0.25 LSB, steps counted from the clock edge | 700 ns | 555.5 ns | 144.5 ns | ss_cold | extracted string |
| CMFB phase margin, worst of the three preamps | 60 deg | 61.9 deg | 1.9 deg | ss_cold | schematic |
| Bias start-up from VDD at 90 % | 20 us | 0.93 us | 19.1 us | ss_cold | schematic |
| Logic bench and reset test failures | 0 | 0 | | Icarus | RTL and model |
| Setup and hold slack of the routed logic, slow and fast, 5 % derate | 0 ns | 68.2 and 0.18 ns | 0.18 ns | OpenROAD flow | routed logic |
| Routing violations of the routed logic | 0 | 0 | | OpenROAD flow | routed logic |
| Rail inputs that do not give code 0 or 1023 | 0 | 0 | | every corner | extracted string |
| Conversion right after a rail input, worst error | 1 LSB at tt, 2 LSB | 0 LSB at every corner | 1 LSB | every corner | extracted string |
| Whole-converter runs that needed a second solver set (project rows) | 0 | 0 in every bench at every corner | | every corner | extracted string |
| Auto-zero time constant of the top plates | 100 ns | 82.5 ns | 17.5 ns | ss_cold | schematic |
| Preamp-chain input noise from .noise (stretch, an estimate) | 100 uV | 206 to 274 uV | missed by 174 uV | ff_hot | schematic |
| Offset and gain error before trim | | 0.375 and 0 LSB | | tt | extracted string |
| Offset and gain error after trim | | -0.125 and 0 LSB | | tt | extracted string |
| Step of each trim word, offset and gain | 0.4 to 0.6 LSB | 0.493 to 0.505 LSB | 0.095 LSB | every corner | extracted string |
| Reference current through the string | 40 uA | 27.0 to 32.1 uA | 7.9 uA | ff_hot | extracted string |
| Fine string in coarse units | 160 | 1177 to 2329 | 1017 | ff_hot | extracted string |
| Extra step at a segment boundary | 0.1 LSB | 0.065 LSB | 0.035 LSB | ff_hot | extracted string |
| Endpoint INL of the coarse nodes, 20 mismatch samples | 0.5 LSB | 0.357 LSB | 0.143 LSB | tt | extracted string |
| Coarse-node bow from switch leakage | 0.15 LSB | 0.100 LSB | 0.050 LSB | ff_hot | extracted string |
| Wire and via drop on string-current paths, at 40 uA | 0.05 LSB | 0.040 LSB (0.785 Ohm, VREFH feed) | 0.010 LSB | drawn geometry | layout (signoff/string.toml in the 8-core run) |
| DRC errors in the kit's deck, LVS, and the two layout faults | 0, match, caught | 0, match, both caught by LVS | | | layout (signoff/string.toml in the 8-core run) |
| LU.b, largest distance from N+ to a substrate tie | 20 um | 10.8 um | 9.2 um | | layout (make rules) |
| Wide-metal spacing violations (M1.e, M1.f, Mn.e, Mn.f) | 0 | 0 | | | layout (make rules) |

At ff_hot the comparator keeps up to 0.12 LSB of a conversion's history (the project row above),
and the model carries it as a term per trial that its offset block measures, so the DNL and INL
rows at ff_hot include it. The history bench and the design notes (History of a conversion held
at 105 C) give its cause and the attempts to cut it.

The trim words found at tt and 27 C are offset 9 and gain 8 (trim/words, written by
`make trim`). The model's block runs measured a DAC time constant, fitted to the tail of a step,
of 37.3, 54.4 and 23.2 ns, a control delay from the clock edge to the switch of 1.15, 1.20 and
1.18 ns, and a comparator offset after auto-zero of 9.8, 12.6 and 37.4 uV at tt, ss_cold and
ff_hot (agreement bench, without mismatch). The drawn string is 315.6 x 465.0 um
(doc/plots/konlad_string_layout.png), and the routed logic is 7156 um2 of standard cells drawing
9.3 uW at the flow's fast corner. The planted faults (a CMFB capacitor tied to VSS, a coarse unit
drawn long, the odd-row reversal dropped from the array's links, the fine units typed ten times
too long, and the odd-row column mirror dropped from the logic) are each caught by the row or
check that their [[fault]] entry names.

## CPU and time on two cores

The 8-core run ended green in 30.5 minutes of wall time and took 171.7 minutes of CPU (user and
system, by `/usr/bin/time -v`, the package step included), over the 150 minutes that
`make test` is held to; signoff/pending lists it. The whole-converter runs took 93.1 minutes of
it (ngspice's own CPU as the benches print it: trim 20.4, agreement 43.5, convert 18.8,
overrange 8.2 and supply 2.2), the history bench 6.4, and no run needed a second solver set.
In a run on 21b81fd with the same whole-converter decks, those took 75.7 minutes, and the whole
CI run 142.6. The new circuit costs these decks no more: three agreement decks at ff_hot, run
side by side with the present comparator and with the one before, took 132 to 134 s each. The deck
of codes 3 and 130 at tt took 73 s alone and 100 s with one other run beside it, so the CPU of a
deck depends on what else the machine runs. The comparator bench's alternating run costs about
half of that bench more (26 s against 17 s for one sample at ff_hot, side by side).

A complete CI run on two cores, `CI=true taskset -c 0,1 bash .ci/run` on a clean clone of
6079254 (nproc then says 2; the same decks and circuit as 9976b68, with the documents brought up
to date), ended green in 89.7 minutes of wall time (5376 s by its own count) and 174.7 minutes of
CPU, against the 110 minutes that it is held to and the 120 of the smallest machine. It gave the
same verdicts and the same figures as the 8-core run, with no solver retry; its whole-converter
benches took 94.2 minutes of CPU.

signoff runs as many bench runs at once as there are cores, and each whole-converter or model
bench takes an eighth of the cores, at least one, for its own decks; on two cores each bench
runs one deck at a time. `KONLAD_MAX_JOBS` lowers the parallel runs of every whole-converter and
model bench on a shared machine.

## Set-up

The machine must provide ngspice 45 with the d_cosim Icarus bridge, Icarus Verilog with
its simulation library, KLayout with its Python module (named by `$PYTHON_EXE`), Magic
and netgen, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (platform
ihp-sg13g2), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that
this project needs and does not ship. `.ci/run` installs the remaining Debian packages
(make, python3) and checks that the rest is there. The tests and sign-off use no Python
package beyond the standard library and the KLayout module. Only `make datasheet`, which
draws the datasheet's plots, installs matplotlib from PyPI into a venv under build/.

```
make signoff    # builds the logic, draws and extracts the string, runs signoff run on every configuration in signoff/
make test       # the RTL tests, the trim cases, the script tests and the layout rule measurement, then sign-off
```

`make trim` reruns the trim bench at tt and rewrites trim/words. `make datasheet` writes the
datasheet's electrical and trim tables and its plots from the spec folder of a sign-off run
(build/signoff/konlad/spec, or `DOC_RUN=...`). `make flow` runs the OpenROAD flow on the
logic alone. `make crossings` runs the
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
| model/ | konlad_model, the real-number model of the analog core around konlad_sar |
| benches/ | ngspice decks, the block decks that feed the model (benches/blocks), the whole-converter bench script (adc.py), the model benches (model.py), the logic testbench (logic.py) and the measurements (measure.py, transfer.py) |
| flow/ | the stock OpenROAD flow on konlad_sar: configuration, constraints, run script and report reader |
| signoff/ | konlad.toml (every locked row, kind models) and string.toml (the drawn string, kind analog), the locked limits they include, and the pending list |
| crossings/ | the crossing corners for `make crossings` |
| tests/ | Icarus testbenches, unit tests of the scripts, test inputs written here (tests/cases) and planted faults (tests/faults) |
| trim/ | the production trim words, generated |
| doc/ | datasheet, design review table, design notes, the generators of the datasheet's tables and plots, and the plots |
