Konlad 10-bit 50 kS/s SAR ADC
=============================

Konlad is a 10-bit, 50 kS/s single-ended successive-approximation ADC hard macro for the
sensor channel of an industrial controller, in IHP SG13G2 with sg13_lv devices. It runs from
1.14 to 1.26 V over -40 to 105 C, converts the span between two external references
(VREFL = 0.2 V and VREFH = 1.0 V, so 1 LSB is 781 uV), and has production trim of offset and
gain. Its main figure is an INL of at most 1 LSB after trim against an endpoint fit.

The DAC is a two-level resistor string with no buffer. The comparator samples the input on
MIM capacitors, amplifies through three auto-zeroed preamps and decides in a dynamic latch.
A 13-clock SAR controller runs the conversion from a 650 kHz clock.

Every figure in this sheet names the run that made it and whether it comes from the
real-number model, the schematic or the extracted layout. "CI" means the sign-off run that
``make test`` calls on a clean clone (``signoff run`` on signoff/konlad.toml and
signoff/string.toml), in the run named under Sources at the end.

Block diagram
-------------

::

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

The coarse string is 64 rppd units in a 4 x 16 array. One column switch and one row switch
put the two ends of the selected coarse unit on the 16-unit rhigh fine string, and a binary
selector puts one fine tap on VDAC. The coarse and fine codes are one-hot from the logic, so
every switch in the coarse path is a single transmission gate sized at the slow corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDD, VSS
     - supply
     -
     - 1.14 to 1.26 V
   * - VREFH, VREFL
     - input
     - analog
     - references, 1.0 V and 0.2 V, each driven through at most 10 Ohm
   * - VIN
     - input
     - analog
     - converter input, from a source of up to 1 kOhm; inputs beyond the references give
       codes 0 and 1023
   * - IBIAS
     - input
     - analog
     - 5 uA bias current into the bias mirror
   * - CLK
     - input
     - digital
     - 650 kHz conversion clock
   * - CLK_ANALOG
     - input
     - analog
     - the latch's clock, through 1 kOhm that stands for the latch's clock buffer until it is
       built; driven with CLK's edges
   * - RST_N
     - input
     - digital
     - asynchronous reset, active low
   * - STCONV
     - input
     - digital
     - start of conversion, sampled on the falling clock edge
   * - TRIM_OFFSET[3:0], TRIM_GAIN[3:0]
     - input
     - digital
     - production trim words, 8 is nominal
   * - DOUT[9:0]
     - output
     - digital
     - code, valid from EOC until the next EOC
   * - EOC
     - output
     - digital
     - high for the last of the 13 cycles of a conversion

Conversion timing
-----------------

A conversion takes 13 clock cycles. STCONV is sampled on each falling edge while the
converter idles and at the end of cycle 13, so a held STCONV gives back-to-back conversions at
exactly 50 kS/s and a one-clock pulse gives one conversion. A conversion always runs to its
end. The logic changes its outputs on the falling edge, except AZ, which falls on the rising
edge in the middle of cycle 2. The trim words are taken on the falling edge that starts
cycle 1 and held to the end of the conversion.

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 8 64

   * - Cycle
     - AZ
     - SAMPLE
     - CONV
     - What happens
   * - 1
     - 1
     - 1
     - 0
     - The top plates and every offset storage capacitor are precharged to VCM. The Cin
       plate tracks VIN, Cg sits at VREFL and Cr at VA.
   * - 2
     - 1, then 0
     - 1
     - 0
     - AZ falls at the rising edge in the middle of the cycle, which is the sampling instant.
   * - 3 to 12
     - 0
     - 0
     - 1
     - Bits 9 down to 0. The trial code changes on the falling edge, the DAC and preamps
       settle for half a period, and the latch decides on the rising edge.
   * - 13
     - 0
     - 0
     - 1
     - EOC is high and DOUT holds the new code from the start of the cycle until the next EOC.

The input must be settled at the sampling instant, 1.5 clock periods (2.3 us) after the
falling edge that starts the conversion. The Cin plate tracks VIN from the start of cycle 1,
so a full-scale input step at that edge is absorbed by the auto-zero loop. After reset every
output is known, the converter idles with AZ and SAMPLE high, and DOUT is zero.

Transfer
--------

The ideal transfer is code = round((VIN - VREFL) / LSB), clamped to 0 and 1023, with
LSB = (VREFH - VREFL) / 1024. The first transition is at VREFL + 0.5 LSB.

Electrical characteristics
--------------------------

The table gives the minimum, typical and maximum of every specification row over the three
sign-off corners, from the CI run named under Sources. The corners are tt (1.2 V, 27 C),
ss_cold (slow MOS, 1.14 V, -40 C, slow resistors and capacitors) and ff_hot (fast MOS,
1.26 V, 105 C, fast resistors and capacitors), with the references at 0.2 and 1.0 V through
10 Ohm and the input through 1 kOhm. Rows with 20 mismatch samples give the mean of the tt
samples as typical. "Schematic" in the status column means that the analog blocks other
than the string are simulated as schematics; the string is always its extracted layout.
Rows marked as stretch are goals and gate nothing. The eight DC inputs of the first two rows,
and of the model-against-transistors table below, are at the code centres 3, 130, 255, 256,
511, 512, 768 and 1020, half an LSB from the transitions on either side. An error of 0 there
does not hold for every input: with the INL that the table gives, an input a few tenths of an
LSB from a transition can convert 1 LSB off, inside the 2 LSB of the second row.

.. include:: electrical_table.rst

Linearity
---------

DNL and INL come from the real-number model, fed by block runs of the same corner and
mismatch sample: the 1024 DC levels of the extracted string at the production trim words,
with the wire and via resistance of every string-current path added from the drawn
geometry, the comparator's offset after auto-zero (latch included), and the DAC time
constant with the real comparator as load, and the comparator's memory of the trials
before each one, which the offset block measures. The model runs the real SAR logic over a ramp of
20 steps an LSB, so one code width is resolved to 0.05 LSB, and the transitions come from
code density. INL is taken against the line through the first and last transitions, with the
production trim words.

.. list-table:: Worst figures over 20 mismatch samples, model with the extracted string
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - DNL (LSB)
     - INL (LSB)
     - Missing codes
   * - tt
     - 0.100
     - 0.369
     - 0
   * - ss_cold
     - 0.100
     - 0.350
     - 0
   * - ff_hot
     - 0.200
     - 0.654
     - 0

.. figure:: plots/konlad_linearity_worst.png

   DNL and INL of the mismatch sample with the worst INL (ff_hot, sample 7), model with the
   extracted string. The bow is the coarse string's mismatch; the saw tooth of 16 codes is
   the fine string and its selector.

.. figure:: plots/konlad_linearity.png

   DNL and INL at tt without mismatch. The DNL shows the 0.05 LSB resolution of the ramp, and
   the INL the wire resistance of the row turns and the leakage bow.

The ramp runs the model without noise, because DNL and INL are static figures. The model
carries 0.31 LSB rms of comparator and kT/C noise at tt, 0.27 LSB at ss_cold and 0.36 LSB at
ff_hot, from the .noise estimate of the preamp chain and the kT/C of the top plates.

Dynamic performance
-------------------

The spectrum is taken on the model, with noise, from 4096 conversions of a sine of 67 cycles
at 0.98 of full scale about mid-scale. The sampling is coherent and 67 is prime to 4096, so
a rectangular window is used and every bin counts. SFDR is the fundamental against the
largest other bin from bin 1 to Nyquist, DC left out.

.. list-table:: SFDR, model with the extracted string
   :header-rows: 1
   :widths: 50 50

   * - Corner
     - SFDR (dB)
   * - tt
     - 82.6
   * - ss_cold
     - 83.2
   * - ff_hot
     - 81.2

.. figure:: plots/konlad_spectrum.png

   Output spectrum at tt, model with the extracted string.

Model against transistors
-------------------------

The model is held to the transistor converter at every corner. The agreement bench runs the
model without noise, since the transistor runs are noiseless, and converts the eight DC inputs
on both. It also finds the model's transitions into codes 2, 400 (a fine-segment boundary), 511,
512 and 513 (the major carry) and 1022 on a fine ramp, and converts a pair of inputs a quarter
LSB either side of each on the transistor converter with the production words, each pair after
a DC input in the same deck. A pair whose transistor codes differ from the model's shows a
transistor transition more than a quarter LSB from the model's.

.. list-table:: Model against transistors
   :header-rows: 1
   :widths: 25 35 40

   * - Corner
     - Worst code difference over the eight DC inputs (LSB)
     - Pairs that differ
   * - tt
     - 0
     - 0
   * - ss_cold
     - 0
     - 0
   * - ff_hot
     - 0
     - 0

At ff_hot the comparator keeps a small memory of the trials before each decision, because the
preamps' input pairs draw gate current onto their held plates at 105 C. The history bench puts
the difference between histories at 91.6 uV at ff_hot, 24.1 uV at tt and 6.7 uV at ss_cold,
against a goal of 78 uV (0.1 LSB) that is missed at ff_hot. The model carries it as a term per
trial that the offset block measures, so the DNL and INL above include it.

Trim
----

Offset and gain are trimmed once, in production, by two 4-bit words that are applied on
TRIM_OFFSET and TRIM_GAIN. Word 8 is nominal for both. The offset word selects VB on a
sub-ladder of half-LSB units across coarse segment 0, so each word moves every transition by
half an LSB, and the range is -4 to +3.5 LSB about word 8. The gain word selects where VREFH
enters a ladder of half-LSB units above the coarse string, so each word compresses the span
about VREFL by half an LSB at full scale. Offset and gain are independent, because the gain
pivots on VREFL.

The tester converts quarter-LSB steps across the transitions nearest codes 64 and 960 at
27 C with both words at 8, converting each step eight times so that noise costs at most
about 0.5 LSB of gain after trim, and computes both words with the trim computation in
rtl/konlad_trim.sv. The words found at tt on the transistor converter are offset 9 and
gain 8 (trim/words), and these are the production words that every other figure in this
sheet uses.

.. list-table:: Trim at tt, transistors with the extracted string (trim bench)
   :header-rows: 1
   :widths: 40 30 30

   * - Error
     - At words 8 and 8
     - At words 9 and 8
   * - Offset (LSB)
     - 0.375
     - -0.125
   * - Gain (LSB)
     - 0
     - 0

The step of every word is measured on the extracted string by the trim_steps bench, as the
change of VB - VA for the offset word and the move of the full-scale transition for the gain
word. Over the three corners each step lies between 0.493 and 0.505 LSB, and each range
between 7.45 and 7.52 LSB. The table gives every word at tt in LSB of the string's own span,
VB - VA as it is and the full-scale transition relative to gain word 8.

.. include:: trim_table.rst

Supply, references and logic
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Source
   * - VDD current at 50 kS/s, analog and bias
     - 49.0 uA
     - supply bench at tt, transistors with the extracted string, averaged over two
       conversions
   * - Reference current, VREFH to VREFL
     - 27.0 to 32.1 uA
     - string_dc bench at the three corners, extracted string
   * - Logic power, konlad_sar at 650 kHz
     - 9.3 uW
     - OpenROAD flow, power report of the routed logic at the platform's fast corner (1.32 V,
       -40 C) with the tool's default input activity; 6.4 uW at the slow corner
   * - Logic standard-cell area
     - 7156 um2
     - OpenROAD flow, routed at 40 % utilisation in a 156.5 x 156.5 um core

The bias current IBIAS (5 uA) is drawn from its source and is not in the VDD figure. The
logic's power, about 8 uA at 1.2 V, adds to it. The routed logic has a worst setup slack of
68.2 ns and a worst hold slack of 0.18 ns over the slow and fast corners with a 5 %
derate, and no routing violation. The flow's metal density rules are not met on the logic
alone, because metal fill is left to the top level.

Area and layout
---------------

The string is drawn: 315.6 x 465.0 um (0.147 mm2), with its switches, fine string, ladders,
dummies and local inverters. It passes the kit's DRC with no error and LVS matches its
schematic (581 devices). The comparator, the bias and the place for the logic are not drawn.
An estimate of the whole macro is about 0.22 mm2: the string, the routed logic's
0.025 mm2, and about 0.021 mm2 for the comparator and bias, whose MIM capacitors alone take
9080 um2 (Cin and Cr of 44.7 x 44.7 um, the preamps' storage capacitors of 28 x 28 um and
their CMFB capacitors), with the rest allowed for wiring between the blocks.

.. figure:: plots/konlad_string_layout.png

   The drawn string (make layout).

Process kit
-----------

Every figure comes from the IHP SG13G2 open PDK as installed on the build machine (release
0.3.0, MOS corner library revision 200310), simulated with ngspice 45, with sg13_lv MOS,
rppd and rhigh resistors and cap_cmim capacitors. The logic goes through the
OpenROAD-flow-scripts platform ihp-sg13g2 with the kit's standard cells.

Open items
----------

The preamp chain's input noise, estimated from .noise, is 239, 206 and 274 uV rms at tt,
ss_cold and ff_hot against a 100 uV goal, so that stretch goal is missed. It rose from 122, 102
and 146 uV when the input pairs were made small to cut the comparator's memory of a
conversion's history, which still exceeds its 78 uV goal at ff_hot (91.6 uV). The DAC time
constant at ss_cold, fitted to the tail of a step, is 54.4 ns against a 60 ns budget, which
leaves little margin, while the string settles within its 700 ns limit (agreement and settling
benches of the 8-core run, extracted string). The full list, with the layout and simulator items,
is signoff/pending.

Sources
-------

Unless a row says otherwise, every figure comes from the 8-core run of ``make test`` of
2026-12-26 on a clean clone of commit 9976b68, which runs ``signoff run`` on
signoff/konlad.toml and signoff/string.toml. signoff/string.toml ended with SIGNOFF PASS, and
signoff/konlad.toml with SIGNOFF OPEN: its one failing row is the project's own limit on the
comparator's memory of a conversion's history (91.6 uV against 78 uV at ff_hot), which the
pending list holds. The electrical table, the trim table and the plots are generated from that
run's spec folder by ``make datasheet``.
