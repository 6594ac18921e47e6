Design notes
============

These are the design failures met while building Konlad, each with its cause and the fix
that was made. Figures come from schematic simulation unless a note says otherwise.

Logic bridge read no output wider than 32 bits
----------------------------------------------

The first whole-converter run held AZ, SAMPLE and CONV at odd levels and never converted,
and one conversion ran for more than 16 minutes of CPU before it was stopped. The
d_cosim wrapper had one 58-bit output port, and the Icarus bridge (ivlng) passes no port
wider than 32 bits, so the logic's outputs never reached ngspice. No error is printed.
The wrapper now sends the same 58 signals through two ports of 26 and 32 bits, which
d_cosim joins in order into one node vector. A test (tests/test_cosim.py) runs the
logic through d_cosim in ngspice and checks reset, the cycle sequence and the decodes,
so a silent bridge fails ``make test``.

String taps merged with control ports
-------------------------------------

The first DC run of the string gave a 44.6 uA reference current, a negative switch
resistance, a 13 LSB boundary step and 78 LSB of coarse INL. The fine-string taps were
named ``fine1`` to ``fine3`` and ngspice folds the case of node names, so three taps were
shorted to the ports ``FINE1`` to ``FINE3``. The taps are now ``fine_tap1`` and so on,
and the generated netlist was checked for any other internal net that matches a port.

PMOS junction leakage bows the string at ff_hot
-----------------------------------------------

At 105 C the kit's PMOS drains leak about 20 pA/um from the n-well. Spread over the
column and row switches, this bent the coarse nodes by 0.76 LSB at ff_hot. The switches
are now split by where they sit: row 0 (near VREFL) uses NMOS only, row 3 (near VREFH)
PMOS only, and row 1 mostly NMOS. The bow dropped to 0.43 LSB. What remains comes from
the PMOS of the fine selector and the mid-rail row switches.

Fine selector loaded the DAC
----------------------------

With 10 um transmission gates at every level of the fine selector, about 0.8 pF hung on
the fine taps and 0.3 pF on the VDAC path. The DAC time constant was 138 ns at tt and a
row step took 1192 ns to settle. The selector is tapered to 3, 3, 4 and 6 um from the
taps to VDAC, and the fine string was cut from 0.90 to 0.82 MOhm. A row step onto a mid
tap now settles in 641 ns at ss_cold.

CMFB phase margin with AZ low
-----------------------------

The first preamp showed 32 to 36 degrees of CMFB phase margin once AZ opened. The common
mode loop crosses over at about half the differential gain-bandwidth, and the second pole
sat near 30 MHz on the large load gates at CMO. The loads went from 2/2 to 1/1 with
0.25/1 diodes, the CMFB pair from 2/0.3 to 1/0.5, and a 3.5 um MIM capacitor was added
from each output to VSS. Moving the bandwidth capacitors from the sense node to VSS made
things worse (8 degrees), because it exposed the pole of the 125 kOhm sense midpoint, so
they stayed where they were.

Preamp flicker noise
--------------------

With a 4/0.3 input pair the chain's input noise estimate was 117 uV rms, set by flicker
noise whose corner sits near the chain bandwidth. An 8/0.5 pair (3.3 times the gate area)
brings it to 86.6 uV at the cost of about 10 % of stage gain.

Floating plates in the CMFB bench
---------------------------------

In a DC solution with AZ low, gate leakage pulls the floating storage plates to 0.63 V,
which starves the next stage's tail. A 1 GOhm hold adds a 1 kHz pole and noise. The bench
holds each plate at VCM through a 1 GH inductor, which is exact at DC and open at the
frequencies of the loop.

AZ switch leakage after a full-scale decision
---------------------------------------------

At ff_hot the comparator bench made a wrong decision on the +390 uV test that follows a
decision which drives the top plate near VSS. There the first preamp's 0.3/0.13 NMOS AZ
switch has no gate drive left, and at 105 C it leaks about 0.5 nA from VCM, which walks
the stored offset by about 0.5 mV. Each AZ switch is now two 0.6/0.13 devices in series,
which keeps the on-resistance and turns the outer device hard off. Wrong decisions at
ff_hot dropped from 14 to 4 of 20 mismatch samples. The rest is still open.

Latch decisions flipped with loose tolerances
---------------------------------------------

In a latch-alone deck with trapezoidal integration and reltol 1e-3, decisions flipped back
and forth over a 20 mV band at ss_cold. With gear and reltol 1e-4 they are clean and
monotonic, so every deck with the latch uses both.

Operating point failed at ss_cold
---------------------------------

The whole-converter deck failed to find an operating point for one of the four convert
runs at ss_cold (gmin and source stepping and the transient operating point all failed),
which the latches and the three CMFB loops make hard. The decks now start from zero with
uic and ramp the supply, references and bench current over 100 ns. The logic holds reset
for 200 ns and the converter idles for more than 2 us before sampling, so the bias and the
CMFB loops have settled (the startup bench shows about 0.9 us).

Timestep failure on the reference line
--------------------------------------

One ff_hot mismatch sample of the comparator bench stopped with a timestep too small on
VREFL, a node with only 10 Ohm and junction capacitance. The bench now loads VREFL with
200 fF for the reference line, as the converter's own wiring would.

Logic path lost its capitals
----------------------------

In a clean checkout under a folder with capitals in its name, the logic never started and
the cosimulation test failed. ngspice folds the case of the d_cosim argument, so the
absolute path to the compiled logic pointed at a folder that does not exist, and ngspice
only warned about it. Each run folder now gets its own copy of the compiled logic, named in
lower case and given by a relative path. The bench script treats the warnings for a
missing logic file and mismatched port counts as failures.
