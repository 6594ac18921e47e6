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

PMOS leakage bows the string at ff_hot
--------------------------------------

At 105 C the tap switches' PMOS leak from their n-wells into the string. Spread over the
column and row switches, this bent the coarse nodes by 0.76 LSB at ff_hot. Splitting the
switches by row (row 0 NMOS only, row 3 PMOS only) brought it to 0.43 LSB.

We first took this for drain junction leakage, but a string DC run at ff_hot with the PMOS
drain and source areas set near zero gave the same bow. The current scales with the PMOS
width and with the well's reverse bias, which points at the kit's gate-edge junction term.
The tap switches' wells now sit on VREFH instead of VDD, rows 0 and 1 are NMOS only and row 2
has a 15 um PMOS beside a 60 um NMOS, whose junctions leak the other way. The bow at ff_hot is
now 0.096 LSB (string_dc, schematic), and the worst coarse-path resistance at ss_cold went
from 1710 to 1646 Ohm because the lower well voltage also weakens the body effect.

Wide column switches slowed the coarse string
---------------------------------------------

Widening the row 2 column switches from 60 to 100 um of NMOS cut the worst coarse-path
resistance at ss_cold from 1646 to 1449 Ohm, but the settling time at ss_cold rose from 579
to 607 ns. Each row step shares the row bus charge with the coarse nodes, and their junction
capacitance, spread along the 27 kOhm string, sets how fast they recover. The column
switches stay at 60 um and the row switches, two per row, carry the extra width.

Two devices named xgain1
------------------------

The generator gave the gain-ladder resistors and the gain-selector PMOS the same instance
names, xgain1 to xgain15. ngspice accepted the netlist without a word. The ladder units are
now xgain_unit1 to xgain_unit15 and the switches xgain_switch0 to xgain_switch15, and a
string DC run gave the same levels as before, so no node had been merged.

Fine selector loaded the DAC
----------------------------

With 10 um transmission gates at every level of the fine selector, about 0.8 pF hung on
the fine taps and 0.3 pF on the VDAC path. The DAC time constant was 138 ns at tt and a
row step took 1192 ns to settle. The selector was tapered to 3, 3, 4 and 6 um from the
taps to VDAC, and the fine string was cut from 0.90 to 0.82 MOhm.

Settling bench loaded with a stand-in
-------------------------------------

The settling bench loaded the top plates with 10 fF and one small AZ switch, which stood for
an earlier 4/0.3 um preamp pair. With the real konlad_comparator after an auto-zero phase,
the two steps that land near mid-scale took 717 and 709 ns at ss_cold, over the 700 ns limit,
where the stand-in had shown 641 ns. The bench now loads the string with the real comparator
and starts from zero with ramped supplies, so its operating point no longer comes from
ngspice's transient fallback. The fine-string unit went from 16 to 14 um of rhigh (0.72 MOhm
in all) and the fine selector from 3, 3, 4 and 6 um to 2, 2, 3 and 4 um. The unit's length
sets both its resistance and its own capacitance, so the worst step now settles in 579 ns at
ss_cold on the schematic. A 12 um unit settled in 525 ns but moved the segment boundary step
to 0.0999 LSB at the slow-cold crossing with fast resistors, too close to its 0.1 LSB limit.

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
decision which drives the top plate near VSS. There the first preamp's NMOS AZ switch has no
gate drive left, and at 105 C it leaks from VCM into the plate. Stacking each switch as two
0.6/0.13 um devices cut the failing samples from 14 to 4 of 20, but the stack still drew
221 pA into a plate 20 mV above VSS, and the input pair's gate leakage added about 180 pA
(az_leakage bench at ff_hot). That moved the held sample by up to 0.4 mV a clock period.

Longer channels leak more per unit of on-conductance in this kit, because the short NMOS has
the highest threshold, and a weaker switch gains only a factor of two inside the auto-zero
budget. The middle node of each first-stage AZ switch is now driven through 20 fF from the
bottom plate under its top plate, so it follows the plate and the outer device sees only a
few mV. The held sample now moves by at most 0.2 mV at ff_hot, with no wrong decision in 20
samples at any corner (comparator bench, schematic), and the auto-zero time constant at
ss_cold is 44 ns.

Output clamps cut the gain at ff_hot
------------------------------------

With the bootstrapped AZ switch, one ff_hot mismatch sample showed a chain gain of 249. Its
third stage stored about 0.2 V of output offset, where the 0.5/0.5 um swing clamps already
conduct, and that stage's gain fell from about 8 to 4. The clamps are now 0.5/0.13 um, which
stay off there, and the chain gain at ff_hot is 434 to 546 over 20 samples.

Time step too small with VIN at 0 V
-----------------------------------

A comparator run with VIN held at exactly 0 V stopped at a latch edge with a time step too
small, because VIN had no capacitance except the sampler's junctions. konlad_frontend now
carries a 10 fF wire estimate on VIN, like its other nets, and every rail run completes.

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

Extracted string ran several times slower
-----------------------------------------

Magic writes each gate finger as a device of its own and keeps 5553 coupling capacitors, so
the first extracted string had 1402 MOS devices where the schematic has 420. The settling
bench took 249 s of CPU at tt against 66 s on the schematic, and a string DC run took over
seven minutes against about one, which would have put the whole-converter benches far past
the CI budget. The fingers of each device are now joined back into one multi-finger device of
the kit, and coupling capacitors off the DAC's signal path (VDAC, fine taps, selector nodes,
fine-string ends and row buses) are moved to ground on both nets. That keeps every farad and
errs slow: the worst step at ss_cold settles in 620 ns with the reduced netlist against 605 ns
with every coupling kept, and the runs cost what the schematic did. Note that a finger written
alone has about 15 % more capacitance in the kit's model than the same finger inside a
multi-finger device (AC run of one 40 um PMOS both ways), so the joined form is also the
closer one.

Time step too small in whole-converter runs
-------------------------------------------

With the reduced extraction of the string, the conversion of code 768 at tt stopped with a
time step too small at the falling clock edge of cycle 10, in the first CI run of
2026-12-25. The same deck ran through with the full extraction, with the schematic string,
with coupling kept on other subsets of nets, and with abstol 1e-13 and gmin 1e-15 in place of
ngspice's 1e-12. With those tighter values in every deck, the second CI run stopped three
other runs (a trim sweep at tt, a convert run and an overrange run at ss_cold), each of which
had run through with the default values. No single node behind it was found. A run that
stops with a time step too small is now run once more with the tighter values, both logs are
kept in its folder, and a run that stops under both fails the bench.

KLU made it worse. With ``.options klu`` first in the list, which saved 6 to 16 % of CPU on
two conversions with the same codes, three runs of a CI run on two cores stopped under both
KLU sets (a trim sweep at tt after 8 conversions, and the same eight-input deck of the
convert and agreement benches at ss_cold at 55.4 us, on node VREFH), and one run of a CI run
on six cores (three inputs of the agreement bench at ss_cold). The eight-input ss_cold deck
ran through with the default solver under both sets. The run length also followed the core
count, so different machines ran different decks. Every run now holds at most two
conversions whatever the core count, the default solver comes first with its two sets, and
the two KLU sets follow as a last resort.

Time-step stops at the clock edges
----------------------------------

The retries above hid a class of stops rather than curing it. In a clean-clone CI run the
convert deck at tt with codes 768 and 1020 stopped at 14.6157 us with "timestep = 2.5e-20:
cause unrecorded", on every rerun, and a deck with VIN at 1.2 V, 0.6 V and 0 V stopped at
34.6157 us under all four solver sets. Read from the deck that stopped, the last accepted time
point lay 0.30 ns into the falling clock edge, with CLK at 0.84 V, and every step from there
would have crossed the 0.6 V threshold of the logic's input bridge. No event was pending, no
node voltage was out of place, and 1212 Newton iterations went into that one time point. The
final step is delmin/8, so Newton failed at every step size down to delmin. The same deck ran
through with reltol 0.99e-4, or with 101 Ohm in place of the clock's 100 Ohm, so the stop came
from where the steps fell around the bridge crossing and not from a weak node.

The first suspect was the clock entering the logic through an analog threshold. The input
bridge is evaluated after every converged step, and the co-simulated logic is irreversible, so
every clock edge became a logic event at whichever trial step first crossed VDD/2. CLK, RST_N,
STCONV and the trim words now reach the logic as logic from a d_source with exact edge times
(benches/adc.py writes its vector file into each run folder), and only COMP still crosses a
threshold into the logic. The deck that stopped then ran through under the first solver set
with the same codes (768 and 1020), and so did the rail-input deck (codes 1023, 512 and 0) and
the deck with codes 3 and 130 that had stopped at 4.6157 us once ngspice's XSPICE truncation
tolerance was raised (runs by hand on the extracted string at tt, 2026-12-25).

That was not the whole cause. Stops of the same signature stayed at clock edges: one run in 55
in the next CI run, and six in the 8-core run on a904fa5 (four at ss_cold in the convert,
overrange and agreement benches, one in the trim bench), each of which ran through on a retry.
With the latch clocked straight from the output bridge's 100 ps edge, the run with codes 511
and 512 at ff_hot stopped at the same instant under all four solver sets, once with the reduced
string that kept the control kick. The latch now takes its clock through the bridge and 1 kOhm,
as the comparator bench drives it, which let that deck run through. Every whole-converter bench
prints solver_retries, which rows of the project's own hold at 0 at every corner the bench runs
at, and they are listed as open. The retry stays as a net and keeps every log.

The cause was the first step after each clock edge. Run through ngspice's shared library with a
callback on every step (2026-12-25, convert deck at ss_cold with codes 3 and 130, which stopped
at 5.38462 us, the falling edge of cycle 4), the last accepted point was the clock edge itself,
and the first step tried from it was 2 ns, longer than the logic's 1 ns output delay. Newton
failed on it, and then on every step cut by eight from it down to 2.5e-20 s. At the edges that
ran through, the same 2 ns step converged and was cut by its truncation error. d_cosim runs the
logic at the end of every trial step, converged or not, and cannot take that back: with a step
longer than the logic's delay, the logic's outputs fall inside the step, d_cosim asks for a
shorter one, and the logic has already moved on. The stop sat on a knife edge: altering the
latch clock's 1 kOhm to 1000.001 Ohm at the point before the edge let the same run through,
and altering it to 1000 Ohm did not. Capping the first step after every clock edge by the
callback at 50 ps, 150 ps or 0.5 ns let all five decks that had stopped run through (the deck
above under the first and second solver sets, and with abstol 1e-11, vntol 1e-5 or rshunt
1e12, which each had stopped at another clock edge). Capping only the edge that had stopped, at
any of 0.1, 0.5, 0.9, 1.1 or 1.5 ns, took the run past it, and two of those runs then stopped at
a later falling edge that was left uncapped (at 19.23 and 30.00 us). Setting the step of .tran
to 0.5 ns instead did not cap every first step, and one of the five decks still stopped.

A first mend gave each deck an unloaded copy of CLK whose edges ended 0.5 ns after the clock's,
so that ngspice put a breakpoint there and took a first step of 50 ps after every edge. The
five decks ran through, the convert, agreement and over-range benches at ss_cold needed no
retry with the same codes, and a run's CPU fell by about a fifth (296 s for the four convert
decks at ss_cold against 570 s with their two retries). In the next 8-core run of make test
(clean clone of 3c008a7) one trim run of 57 whole-converter runs still stopped, 138 ps after a
rising clock edge, again with every step from that point failing. There the step trace showed
the other half of the cause: the latch's clock came from an output bridge inside the
converter, and a dac_bridge starts its ramp at the first time step after its input event and
ends it on no breakpoint, so ngspice stepped across the end of the latch's clock edge at 138 ps
with an 87 ps step.

The mend is in the deck builder and the converter's netlist. konlad_adc takes the pin CLK twice:
as logic for the SAR logic, from the d_source, and as an analog waveform, CLK_ANALOG, for the
latch's clock buffer (1 kOhm stands for it). The deck drives CLK_ANALOG from a pwl source with
the same edge times and the output bridges' 100 ps edges, so that every clock edge starts and
ends on a breakpoint; by ngspice's rule for the step after a breakpoint the first step after
an edge is then at most a tenth of it, 10 ps, which was not traced here. The five ss_cold decks
and the trim deck that had stopped ran through with no copy of the marks (runs by hand), and so did
the trim bench at tt (24 runs, the same words 9 and 9, the same offset and gain before and after
trim, error 0 LSB) and the convert bench at ss_cold, with no retry (signoff sim, 2026-12-25).
The trim bench took 1884 s of CPU against 1824 s without its retry in the 8-core run, so the
analog clock costs about 3 % over the marks. The retry stays as a net.

Truncation tolerance with XSPICE devices
----------------------------------------

With any XSPICE device in the circuit, ngspice cuts trtol from 7 to 1 for the whole circuit.
Once the clock came in as logic, ``set xtrtol=7`` in the whole-converter decks restored the
default for the analog part. On the extracted string at tt the four convert decks took 363 s
of CPU in all with xtrtol=7 against about 146 s a deck before (91 s against 146 s for the deck
with codes 768 and 1020), with the same eight codes, and reltol stays at 1e-4.

The comparator bench has one XSPICE device too, the bridge that loads COMP as the logic
does, so it ran at trtol 1 as well. With ``set xtrtol=7`` the nominal runs at tt, ss_cold and
ff_hot took 32.6 s of CPU against 46.5 s (signoff sim, 2026-12-25). No decision changed, the
chain gain moved by under 0.05 %, the residual at the latch instant moved from 8.39, 7.11 and
6.05 uV to 8.05, 6.81 and 5.85 uV, and the held shift from 23.3, 6.0 and 35.0 uV to 23.5, 6.1
and 36.8 uV, each against the 390 uV test.

Selector gate lines beside the fine taps
----------------------------------------

The first extraction of the drawn string settled in 936 ns at ss_cold, and 775 ns after a
first rearrangement, against 559 ns for the schematic on the same deck. The fine selector's
gate lines ran in the same routing channel as the fine taps and the selector nodes, and
their coupling added straight to the capacitance that the fine string charges. The fine
string's tracks are now spaced at 1 um, and the selector's gate lines get channels of their
own away from the selector nodes. The drawn string then settled in 638 ns with every
coupling kept (settling bench, signoff run of signoff/string.toml during layout).

Model strings passed to a case statement
----------------------------------------

The first model run ignored its parameter file: an unknown name and a file with 1000 levels
both gave codes without an error, and the model ran ideal. Icarus compiles a ``case`` on a
``string`` variable but never matches it, and ``$finish(1)`` leaves the exit status at zero.
The parameter names are now read into a packed vector and compared one by one, every error
stops the run with ``$fatal``, and tests/test_model.py feeds a file with too few levels, an
unknown name and a garbled level, each of which must fail.

Noise swamped the code-density DNL
----------------------------------

The first linearity run at tt, without mismatch, gave a worst DNL of 0.45 LSB against the
0.05 LSB it gives now. The model carries 0.18 LSB rms of comparator and kT/C noise, and with
20 conversions a code the count in each code scatters by about 0.12 LSB, so the worst of 1022
codes came close to the limit from counting alone. DNL and INL are static figures, taken
where each code is as likely as the next, and reaching 0.05 LSB of scatter with this noise
would take about 100 conversions an LSB. The linearity ramp therefore runs the model
without noise, and the linearity bench makes no noise block run. The agreement and spectrum
benches keep the noise and print it as noise_lsb.

Noise bench operating point at ss_cold
--------------------------------------

In the first CI run of the linearity bench, which then fed the model's noise from the noise
deck in every mismatch sample, noise_lsb read up to 9.9 LSB at ss_cold. The noise deck's
operating point did not converge at ss_cold, and ngspice fell back to a transient
operating point, in which the 1 GH inductors that hold the floating plates at VCM never
settle. In some mismatch samples the chain then sat far from its bias and its gain at
10 kHz dropped from about 1300 to 0.09. The nominal ss_cold run took the fallback too, with a
chain gain of 1163 against 1290 to 1435 in the comparator bench's transient. A nodeset on the
plates and stage outputs did not help, and neither did removing the latch or the second front
end. A shunt of 1 TOhm on every node (``.options rshunt=1e12``) lets the operating point
converge at every corner and sample. It moved the tt and ff_hot figures by under 0.01 %, and
at ss_cold the chain gain is now 1293 and the noise 102.0 uV (104.3 uV before). Over 20
mismatch samples the noise is 121 to 124, 101 to 103 and 145 to 148 uV at tt, ss_cold and
ff_hot (signoff sim). The linearity bench needs no noise and makes no noise block run.

Control kick left out of the reduced string
-------------------------------------------

The reduction of the extracted string keeps a coupling capacitor only between two nets of the
fine string, its selector, the row buses and VDAC, and moves every other one to ground. That
also grounds the coupling from the control lines and the outputs of the string's own inverters
into the DAC path (VDAC to fine3_t alone is 0.16 fF). Each of those lines swings the full supply
on the edge that starts a trial, and the kick that it gives VDAC and the fine taps has to settle
through the fine string, so every extracted run misses it.

A reduction that keeps every coupling with a switching net on either side (3165 of Magic's 5094
couplings between two nets other than VSS, against 182) was built and run. With the deck
builder of the time (analog clock, trtol 1), the worst step at ss_cold settled in 605 ns
against 620.1 ns before, in both configurations, so grounding the kick had erred slow. But in
the whole-converter benches the run with codes 511 and 512 stopped on its time step under all
four solver sets, at ff_hot in one CI run and at ss_cold in the next (each at clock edges,
timestep 2.5e-20 s), and a version that kept only the couplings from the switching nets into the
DAC path stopped the same ss_cold deck under KLU and under the default solver ("trouble with
node vin" in one of them). On the same deck and builder the first reduction ran through at both
corners. The runs also took about a quarter more CPU (96 s against 123 s on the deck with codes
768 and 1020 at tt). The first reduction therefore stays, and keeping the kick is listed as
open until those stops are understood.

Once the clock edges sat on breakpoints, the kick-keeping reduction was built again from its
commit (7c4a5a4) and the convert bench run on it at ss_cold and ff_hot (signoff sim on a914a75,
2026-12-25). No run stopped, and the eight codes were the same as with the first reduction at
each corner, but the four runs at ss_cold took 420 s of CPU against 336 s (362 s against 352 s
at ff_hot). Across every whole-converter bench that is more than the 9 CPU minutes that make
test has left under its 150, so the first reduction stays for now.

Front end on the level sweep
----------------------------

The model's levels are now taken with konlad_frontend holding a sample on VDAC (SAMPLE low,
CONV high), with VIN following VDAC through 1 kOhm. The held top plates and bootstrap nodes see
only capacitors at DC and left the sweep without an operating point, so each is tied to VCM
through 1 GOhm, which carries no current that could reach VDAC. At ff_hot the front end pushes
current into VDAC near the bottom of the range, not out of it, and raises the levels by up to
0.253 LSB (code 7, a mid tap of segment 0) and by 0.068 LSB at code 520. The sign turns over only
near the top. Worst INL without mismatch at ff_hot went from 0.305 to 0.455 LSB, and over 20
samples from 0.520 to 0.603 LSB (signoff sim, linearity bench, 2026-12-25).

Three things went wrong on the way. A floor() of a node voltage that had converged to only
0.9999 picked the wrong fine bit, so rows 2 and 3 read the tap below; the bits now come from the
sweep source with a margin. Jumping the fine selector's gates from one tap to the next forced
gmin stepping at almost every point (34 s of CPU at tt); the gates now move in quarter steps,
which took 9 s. A sweep of all 1024 codes with the front end still cost 25 to 34 s, so the
loaded sweep takes segments 0, 9, 18 and so on up to 63 at every tap and the model interpolates
the leakage drop between them, which came within 0.005 LSB of the full sweep at ff_hot on nine
taps in ten.

Control delay and DAC time constant measured
--------------------------------------------

The model's control delay was a typed 20 ns. The DAC block run now clocks a register stand-in
(an XSPICE d_dff with the logic's output delay) through the logic's input and output bridges
into the string's own inverters, and measures from CLK crossing VDD/2 to the gate of the row 3
PMOS crossing VDD/2: 1.16 ns at tt and 1.13 ns at ff_hot. The DAC time constant is now fitted
to the tail of the step (log of the error while it falls from 20 LSB to 0.5 LSB, counted from
the clock edge) and reads 39.2 ns at tt and 24.4 ns at ff_hot against 46.1 and 29.2 ns from the
63 % point. At ss_cold the tail gives 57.1 ns against 69.5 ns from the 63 % point, so the 76 ns
that a first reading of the waveform suggested did not reproduce. The bridges made ngspice cut
trtol to 1, which nearly doubled the block's CPU; ``set xtrtol=7`` moved tau by under 0.1 % and
the delay by 1.3 % at tt.

Loaded level sweep at ss_cold
-----------------------------

In the first CI run with the front end on the level sweep, the linearity runs of the ss_cold
mismatch samples each took over ten minutes, with gmin stepping at 134 points of the loaded
sweep. At -40 C the front end's junctions leak almost nothing, and the loaded sweep then changes
no level that matters. The block run now reads the drop from each segment's tap 0 to VDAC in
the first sweep, where the selector already sits on tap 0 with the front end attached, and runs
the loaded sweep only where that drop exceeds 0.001 LSB. It was 0.0005 LSB at tt, 0.00016 LSB
at ss_cold and 0.004 LSB at ff_hot (signoff sim, linearity bench without mismatch). At ff_hot
the drop at tap 0 was about a sixtieth of the worst drop at a mid tap, so the levels at tt can
miss up to about 0.03 LSB of leakage and those at ss_cold about 0.01 LSB. The loaded sweep
doubles a linearity run's CPU, and CI could not carry it at every corner (pending list). The bench
prints the drop and the number of loaded points beside the model's other parameters. The
block's figures once came out split in two by one of ngspice's notes on stderr, so a block run
now writes stdout and stderr to separate files.

KLU with the kick kept
----------------------

With the reduction that kept the control kick, KLU took 80 s of CPU on the deck with codes 768
and 1020 at tt against about 107 s for the default solver, with the same codes, and it came
first for one CI run. That run is the one in which the deck with codes 511 and 512 stopped under
every set. With the first reduction back, the default solver comes first again and KLU last, as
before. A maximum step of 50 ns instead of 20 ns stopped the 768 and 1020 deck on its time step
and was not taken.

Where the CPU of a conversion goes
----------------------------------

Before cutting, one deck at tt (codes 768 and 1020, the analog clock, trtol 1) was read point by
point up to 14.6 us. Its nine cycles held about 380 accepted points each: about 160 within
7.7 ns of the falling edge, where the logic's outputs and the string's controls switch, about
110 within 7 ns of the rising edge, where the latch fires, and about 65 spread over the rest of
the cycle at the 20 ns step ceiling. A fifth of all points were rejected. The start-up ahead of
the first conversion (0.77 us) is under 2 % of a two-conversion run, and the runs hold two
conversions whatever the core count, so neither was worth cutting. Output bridge edges of
300 ps instead of 100 ps gave the same CPU. The levers that were taken are XSPICE trtol 7 (about
two fifths less CPU), trtol 7 in the comparator bench (30 % less) and the loaded level sweep
only where it shows (half of a linearity run's CPU). The trim bench's second pass of sweeps measures the offset and gain
after trim, which the specification states, so it stays.

With the clock edges on breakpoints (CLK_ANALOG above), the 8-core run of make test on a clean
clone of a914a75 took 141.2 minutes of CPU against 176.5 on a904fa5, with every figure of both
configurations the same as there (the eight DC codes, the trim words and the trim figures, the
over-range codes, the agreement pairs, linearity, SFDR, settling and supply) and no run needing
a retry. The whole-converter runs took 81.9 minutes of it against 115: about 15 of the 33 saved
were the retries, and the rest came with the clock edges on breakpoints (a two-conversion run at
tt took 85.5 s of CPU against 103 s, both with all 8 cores busy); how much of that is the 2 ns
first steps that were tried and thrown away was not measured apart.

History of a conversion held at 105 C
-------------------------------------

At ff_hot the transistor converter's transitions around the major carry moved by up to 0.9 LSB
against the model, with opposite signs on either side of the carry, where the trial histories
are mirror images. The history bench (a schematic comparator driven through the SAR's own trial
levels into the transitions into codes 2, 511, 512, 513 and 1022, against the same input with
the trials held at the trip level) put the input-referred difference between histories at
991 uV at ff_hot, 229 uV at tt and 54 uV at ss_cold. It splits the error by held node: at ff_hot
the storage plates in front of the second preamp carried about half of it, the top plates most
of the rest, and the latch under 10 uV. The cause is the gate current of the preamps' PMOS input
pairs. In this kit it grows steeply with temperature (21 pA into an 8/0.5 um pair device at
0.45 V of gate drive at ff_hot, 3 pA at tt), it changes with the pair's imbalance, and so every
trial that overdrives the chain charges the held plates by an amount that depends on the
sign of the overdrive. A DC sweep of single devices showed that it scales with W far more than
with L (4.2 pA for 2/0.25 against 5.2 pA for 2/0.5 and 21 pA for 8/0.5, ng=2), so it is mostly
the gate-edge term. The AZ switches matter only for plates pulled near VSS: the NMOS 0.6/0.13
passes 1 nA with 0.4 V across it and its source at 0 V at ff_hot, and a longer switch passes
more, not less.

The figures below come from the history bench on the schematic, with signoff sim at each corner.

1. Storage capacitors from 11.5 to 23 um square (about 0.2 to 0.8 pF): 516 uV at ff_hot.
2. As 1, with the input pairs from 8/0.5 um (ng=2) to 2/0.5 um: 240 uV at ff_hot, and the chain
   gain fell from 880 to 262.
3. Input pairs of 2/0.25 um, Cin, Cg, Cr and the bootstrap plates doubled in area (Cin 3 pF),
   and storage capacitors of 45 um square: 63 uV at ff_hot, within the 78 uV of the history row.
   The storage plates are charged through the stage's 250 kOhm output resistance while AZ is
   high, and at 3 pF that took about 0.8 us against the 2.3 us of auto-zero after the sampling
   kick. The comparator bench then gave two wrong decisions in every one of its 20 samples at
   ss_cold, so the storage capacitors went back to 28 um square (1.2 pF), where the comparator
   bench makes no wrong decision in 20 samples at ss_cold.

The build keeps the third attempt with 28 um storage plates: 103.3 uV at ff_hot, 21.5 uV at tt
and 5.6 uV at ss_cold, against 991, 229 and 54 uV before. With the latch clock later moved to pwl
edges on breakpoints, the 8-core CI run on 21b81fd read 103.3, 21.6 and 5.5 uV. At ff_hot the top plates carry 18 to
23 uV of it and the storage plates of the second preamp 15 to 21 uV. The row is still missed at
ff_hot and is on the pending list with this figure. The trade is paid in noise, because the
small pair's flicker noise is higher: the stretch row preamp_noise reads about 273 uV at ff_hot
and 206 uV at ss_cold against 146 and 102 uV before (the kT/C part fell from 87 to 62 uV at
ff_hot with the larger Cin). The AZ time constant of the top plates went from 44 to 86 ns at
ss_cold (limit 100 ns) and the first CMFB loop's phase margin from 65.4 to 62.0 degrees at
ss_cold.

Two bench changes came with this. In the history bench a reltol of 1e-4 left up to 16 uV of
difference between two conversions at code 512, where the two histories are the same up to the
deciding trial; with 1e-5 it was 0.2 uV, so the bench runs at 1e-5. In the comparator bench,
with the new pair, a few mismatch samples at ss_cold stopped on their time step at the latch's
clock edge during auto-zero under XSPICE trtol 7. With ngspice's own trtol of 1 for XSPICE, or a
5 ns step ceiling, they ran through, each at about half more CPU (18.4 s against 11.9 s for one
sample). The bench's clock was a pulse source. As a pwl with every edge on a breakpoint, which
is how the whole-converter decks were mended, all three stopped samples ran through under trtol 7
in 14.4 to 15.2 s, and the bench now clocks that way. It then made no wrong decision in 20
samples at every corner and no run stopped.

Cutting the rest needs a lower gate current per unit of gm in the second preamp, or a longer
auto-zero phase so that larger storage plates can settle. Neither was tried.

History term of the model
-------------------------

What the circuit keeps of a conversion's history at ff_hot is above 0.05 LSB, so the model
carries it. The offset block run, after its search for the latch threshold, holds the chain for
four trials at 0.1 V of overdrive (VIN above the trial level), puts it back on its zero and reads
how far the zero moved, then does the same at -0.4 V. The model moves the zero of every later
trial of the conversion by sat sign(d) + lin d for each trial of overdrive d, and fits sat and lin
to the two readings. At ff_hot without mismatch (linearity bench, signoff sim) it read 6.57 uV a
trial and 16.46 uV per volt. Eight trials of 0.1 V and four gave the same fit within 0.1 uV.

Put through the trial sequences of the history bench, this term gives 65.5, 52.4, 0, -52.4 and
-65.5 uV at the transitions into codes 1022, 511, 512, 513 and 2, where the history bench read
53.5, 37.3, 0.0, -34.6 and -49.8 uV. The sign part counts every small trial near the end of the
search as a full one, while the chain only swings fully on overdrives above a few tens of
millivolts, so the model overstates the history by 12 to 18 uV (at most 0.02 LSB) and errs on
the side of a larger carry error. The extra four trials and the reading cost the offset block
about 4 s of CPU at ff_hot (8.4 s against 4.7 s, one run by hand). The model's worst DNL and INL without mismatch
at ff_hot came to 0.151 and 0.466 LSB with the term.

Offset block opened AZ at the latch's clock edge
------------------------------------------------

The offset block opened AZ at the rising clock edge at which the latch fires, while in the
converter AZ reaches the comparator one logic output delay after that edge. The block now
opens AZ logic_delay after the edge, and the model's block runner writes logic_delay into the
deck from the bridges file. That 1 ns is an upper bound: the flow bench reports only the worst
path of each group, so we read CLK to AZ falling from its routed netlist and parasitics with
OpenSTA (10 fF on AZ, 5 % derate, by hand on 00327be), which gave 0.95 ns at the platform's slow
Liberty corner and 0.36 ns at its fast one. These are the logic's corners, not the analog ones.

With the delay alone, on the comparator with 8/0.5 um pairs, the block's offset at tt went from
1.2 to 738 uV and at ff_hot from 28.9 to 6220 uV. The latch's clock edge kicks VCM by about
17 mV through the latch's own AZ switches, the first preamp's AZ switches pass it onto both top
plates, and Cr's bottom plate on VA follows its top plate where Cin's is held by VIN, so AZ
opening 1 ns later stores a difference. The block drove VCM, VA and VB through bare resistors,
while in the converter they are nodes of the string with its capacitance. An AC run of the
extracted string at tt (segment 32, production words) gave VCM 5.08 kOhm falling to 3.16 kOhm
at 10 MHz, VA 42.5 to 30.7 kOhm and VB 54.4 to 37.9 kOhm, which single poles of 5.1 kOhm and
3.9 pF, 42 kOhm and 0.36 pF, and 54 kOhm and 0.30 pF follow. With these stand-ins and the delay,
the block on the comparator of the time read 6.4, 9.2 and 34.1 uV at tt, ss_cold and ff_hot
without mismatch (linearity bench, signoff sim), against 41.6 uV at ff_hot with the stand-ins
and AZ at the edge, and 39.0 uV with neither.

First conversion after power-up
-------------------------------

Every bracket pair of the agreement bench follows a DC input in its own deck, and that DC input
is the deck's first conversion after power-up. To show that a first conversion is not special,
nine whole-converter decks at ff_hot (extracted string, schematic comparator, words 9 and 8)
each converted the same input three times, at 511.1 to 511.9 LSB above VREFL in steps of
0.1 LSB (benches/adc.py simulate, by hand on 5ee93e9). Every deck gave the same code three
times: 511 up to 511.6 LSB and 512 from 511.7 LSB. So the first conversion's transition into
512 lies in the same 0.1 LSB interval as that of the second and third, and no run needed a
second solver set.

Time steps, read-out and trim sweeps
------------------------------------

The agreement bench's seven decks a corner and the history bench took make test past its 150 CPU
minutes, so the whole-converter runs were measured again before anything was cut. The deck with
codes 3 and 130 at tt was run through ngspice's shared library, and the process CPU was read at
every accepted time point (00327be, 2026-12-26). The run took 74.5 s of CPU. Parsing and the
power-up before the first falling clock edge took 4.4 s of it, and each of the 26 cycles took
2.3 to 3.4 s.

.. list-table:: CPU of one two-conversion run at tt
   :header-rows: 1

   * - Part of each cycle
     - Accepted points a cycle
     - Share of the run's CPU
   * - First 10 ns after the falling clock edge
     - 86
     - 41 %
   * - First 10 ns after the rising clock edge
     - 57
     - 30 %
   * - Rest of the cycle
     - 90
     - 23 %
   * - Before the first falling edge (once a run)
     -
     - 6 %

Device evaluation took 82 % of the analysis, the LU factorization 10 % and the solve 3 %, at 3.2
Newton iterations a time point, and 16 % of the time points were rejected. In its first 2 ns a
falling edge takes about 75 points: 8 along the clock's own 100 ps edge, 27 while the latch
resets, 10 along the logic's output edges 1 ns later and 30 while the string's switches follow
them. A rising edge takes about 50, most of them in the latch's decision. The breakpoint rule
sets only the first few steps after an edge, and the truncation error at reltol 1e-4 holds the
rest to 5 to 25 ps, so the bursts were left alone. KLU took the same time points and moved no
decision by more than 0.01 uV, but it saved only about 4 s of factorization and solve on a 62.5
s run (6 %), so it stays last.

More than 50 ns from an edge, 1724 of 1954 steps sat at the 20 ns ceiling of .tran. The same
deck was run with other ceilings, and the comparator's input (TOPN minus TOPP) and VDAC were
compared with the 20 ns run at every rising clock edge.

.. list-table:: Step ceiling of the whole-converter decks, deck with codes 3 and 130 at tt
   :header-rows: 1

   * - Ceiling
     - Accepted points
     - Largest change of the comparator's input
     - Largest change of VDAC
   * - 10 ns
     - 8145
     - 0.26 uV
     - 0.03 uV
   * - 20 ns
     - 6305
     -
     -
   * - 50 ns
     - 5299
     - 0.28 uV
     - 0.03 uV
   * - 100 ns
     - 5033
     - 2.1 uV
     - 1.7 uV
   * - 200 ns
     - 4941
     - 7.8 uV
     - 2.3 uV

From 100 ns up, every decision of a conversion moved by about the same 2 uV, which the longer
steps leave on the top plates between the opening of AZ and the first trial. A 50 ns ceiling
moves the decisions no more than going down to 10 ns does, and the decks now use it. The earlier
try in which a 50 ns ceiling stopped the deck with codes 768 and 1020 (KLU with the kick kept,
above) came before the clock edges sat on breakpoints, and no run stopped with it here.

Every run used to go on for three quarters of a cycle after the DOUT of its last conversion had
settled, through one more latch decision, which cost about 1.7 s of CPU at tt. The codes are now
read 20 ns into cycle 13, and a run stops 20 ns after its last read. The supply bench's deck
runs to the end of its averaging window, which the old stop had cut 0.39 us short. The 4.4 s
before the first falling edge compare with about 34 s for each conversion, so two conversions a
run lose 6 % to the start-up and four would lose 3 %. Merging runs would also change which input
each conversion follows, so the runs keep two conversions (three in the agreement bench).

The trim bench swept nine quarter-LSB points, 1 LSB either side of each located transition, and
then ran the locate run and the sweep again with the words found, 48 conversions in 24 runs. The
code found at the ideal transition places the transition within half an LSB, so the first sweep
now takes the five grid points within half an LSB of that estimate. The second pass runs no
locate. Its estimate is the first sweep's transition moved by half an LSB a word step, which is
within about a quarter of an LSB, and it takes the four grid points within half an LSB of it. A
side whose codes do not bracket its target is widened by half an LSB and run again. The trim
computation sums the share of codes at or above the target, so points beyond a bracketing sweep
would not change its transition. At tt the bench now takes 28 conversions in 14 runs, and no
side needed widening.

Each bench was then run at each corner on 00327be and with these changes (signoff sim,
2026-12-26, one ngspice run at a time in each bench and three benches at once on the shared
machine). Every code came out the same: the trim words 9 and 9, the offset and gain of 0.3573
and 0.2857 LSB before trim and -0.1073 and -0.2857 LSB after, the eight DC inputs in the trim,
convert and agreement benches, the agreement's pairs, and the over-range codes. No run needed a
retry. The only figure that moved is idd_ua, from 48.98 to 48.97 uA, with the full window.

.. list-table:: ngspice CPU of the whole-converter benches, signoff sim on 00327be and with the changes
   :header-rows: 1

   * - Bench
     - Corner
     - Conversions
     - CPU before
     - CPU after
     - Change of the time points, accepted and rejected
   * - trim
     - tt
     - 48, now 28
     - 1818.8 s
     - 911.9 s
     - -50.4 %
   * - agreement
     - tt
     - 20
     - 721.9 s
     - 637.5 s
     - -14.6 %
   * - agreement
     - ss_cold
     - 20
     - 805.0 s
     - 703.0 s
     - -13.8 %
   * - agreement
     - ff_hot
     - 20
     - 720.5 s
     - 637.7 s
     - -14.6 %
   * - convert
     - tt
     - 8
     - 290.2 s
     - 268.5 s
     - -14.9 %
   * - convert
     - ss_cold
     - 8
     - 321.4 s
     - 291.5 s
     - -14.1 %
   * - convert
     - ff_hot
     - 8
     - 325.5 s
     - 268.5 s
     - -14.9 %
   * - overrange
     - tt
     - 4
     - 149.4 s
     - 134.8 s
     - -15.2 %
   * - overrange
     - ss_cold
     - 4
     - 156.3 s
     - 141.1 s
     - -14.4 %
   * - overrange
     - ff_hot
     - 4
     - 133.8 s
     - 131.1 s
     - -15.4 %
   * - supply
     - tt
     - 3
     - 102.9 s
     - 108.0 s
     - -12.6 %

In all, the whole-converter runs took 70.6 CPU minutes against 92.4, 24 % less. The same deck
took up to 10 % more or less CPU from one run to the next on the shared machine, so the time
points are the steadier measure. On the trim, convert, over-range and supply decks, which are
the same in all three, the 8-core run on a914a75 spent 15 % more CPU than these runs and the CI
run on 66e66f1 about 25 % more, so the cut is worth about 25 to 30 minutes of make test. That is
not enough on its own to bring make test with the larger agreement bench back under its 150
minutes.

Parallel runs in CI
-------------------

The first CI run with these changes and the present comparator (8 cores, on fb8570c, where one
mismatch sample of the offset block stopped on its time step) took 159.5 minutes of CPU, with
about 17 processes runnable for most of the run:
signoff runs as many bench runs at once as there are cores, and each whole-converter or model
bench ran three quarters of the cores' worth of decks inside it. The agreement bench at tt took
874 s of ngspice CPU there against 638 s with one deck a bench. With a quarter of the cores a
bench it took 775 s and make test 147.0 minutes without signoff/string.toml, and with an eighth
(one deck at a time on 8 cores) 746 s and 142.6 minutes for the complete CI run, with the same
figures in every run. The wall time went from 21.9 to 25.1 minutes, because the longest benches
now run their decks one after another. On two cores every bench already ran one deck at a time.

Middle node of the first AZ switch charged from VCM at 105 C
------------------------------------------------------------

The comparator bench's first order takes the top plate under the input near VSS once, late in
the conversion. A third run now alternates every trial from latch instant 3 to 12 between an
opposite 0.4 V decision and a +/-390 uV test. With the 40 fF bootstrap plates of the history
work, mismatch sample 16 at ff_hot decided the last +390 uV test as 0 (comparator bench on
b2939d9's circuit with the new run, signoff sim, 20 samples): the top plates read +38 uV at its
latch instant, against about +385 uV ideal and +339 uV at the first +390 uV test of the same
conversion, and over the 20 samples the smallest correctly signed reading was 38 to 341 uV.

The held nodes of that sample (one run by hand) show the cause. A 0.4 V decision with VIN above
VDAC holds TOPP at 3 mV, and the middle node of the first preamp's AZ switch, which follows the
plate under the input on its bootstrap plate, went down to 18 mV. There the inner device, its
gate at VSS, passes about 1 nA from VCM at 105 C. On 40 fF the node came back at 421 mV instead
of 364 mV, and at 434 mV after the second such trial; sitting above TOPP, it leaked on into TOPP
through the outer device. TOPP at the three +390 uV tests read 399.839, 399.930 and 400.162 mV,
while TOPN moved by 22 uV. A small plate also takes the charge that AZ's opening leaves on the
node as a large step: the node sat 36 mV below TOPP after auto-zero.

A larger plate turns the same charge into a smaller rise. It costs auto-zero time, because the
inner device must recharge the plate after the sampling kick, but it loads the DAC only through
the node's parasitic, since the middle node floats while converting. Each attempt below gives
the drift of TOPP between the first and last +390 uV tests of sample 16 at ff_hot and the
auto-zero time constant at ss_cold (one run each by hand, schematic); the widths were changed in
the preamp cell, so in all three preamps.

1. Plates 16 um square (0.39 pF): 71 uV, 90.4 ns.
2. 22 um (0.73 pF): 28 uV, 94.7 ns. 30 um (1.35 pF): 1 uV, 102.9 ns, over the 100 ns row.
3. 22 um with the inner devices 1 um wide: 49 uV and 77.7 ns, since the inner device's leakage
   grows with its width; with the outer devices 1 um wide instead: 13 uV and 82.5 ns.

The build keeps the last: 0.73 pF plates and 1/0.13 um outer devices. The middle node now sits
4 mV below TOPP after auto-zero and ends the first excursion 0.8 mV above it. With 20 samples
the smallest correctly signed reading of the alternating run is 295 to 354 uV at ff_hot, 349 to
383 uV at tt and 335 to 379 uV at ss_cold (comparator bench, signoff sim, and the same in the
8-core run on 9976b68), with no wrong decision in either order. In that run the history row at
ff_hot read 91.6 uV against 103.3 uV before, and the auto-zero time constant 82.5 ns. The cmfb, startup and noise benches carry the same plates.
