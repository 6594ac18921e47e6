Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases
through it at the worst corner and reported only faults they could show, each with its
failing case. A second reading of the plan and the specification raised three more cases
(R2-1 to R2-3), and a review of the first whole-converter build raised RF10 to RF15. The
table keeps each finding, the fix as built, and the run that covers it.

Every analog block except the string is simulated as its schematic. The string is drawn,
and every bench that uses it simulates its extracted netlist (Magic's extraction with each
device's fingers joined and the couplings off the DAC path moved to ground). Runs named
``signoff sim`` were made while the blocks were designed, on 2026-12-25. Runs named CI come
from ``signoff run`` as ``make test`` calls it, in the CI run of 2026-12-25 on a clean clone of
commit 4c21275, except the rows of the real-number model, the logic and the trim steps, which
come from the CI run of 2026-12-25 on commit 9c8e70b (the first with the model). Model
figures come from the real-number model fed by block runs of the extracted string and the
schematic comparator at the same corner and sample. The review of the signed-off build raised
RF16 to RF23, and their runs are the 8-core run of ``make test`` on a clean clone of commit
a914a75 (2026-12-25) unless the row names another. The review of the CI and model build raised
RF24 to RF29, whose runs are the 8-core CI run on a clean clone of 21b81fd (2026-12-26) unless
the row names another.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Run and result
   * - RF1
     - At ss_cold a transmission gate at a 0.6 V tap is nearly off, so a binary coarse tree
       puts about 20 kOhm in series with the fine string and bends each segment boundary
       by 0.4 LSB.
     - Blocks settling, DNL and the comparator at ss_cold
     - Two-level one-hot tap trees (column and row switch in series), sized at ss_cold and
       split by row: rows 0 and 1 NMOS only, row 2 mostly NMOS with a 15 um PMOS, row 3 PMOS
       only. The PMOS wells sit on VREFH, which weakens the body effect.
     - string_dc on the extracted string (signoff sim): worst coarse-path resistance 666,
       1663 and 511 Ohm and worst boundary step 0.036, 0.053 and 0.065 LSB at tt, ss_cold
       and ff_hot. At the slow-cold crossing with fast resistors (make crossings) 1648 Ohm
       and 0.086 LSB. Row segment_boundary_step in CI: met, worst 0.065 LSB (ff_hot).
   * - RF2
     - A 1 to 2 MOhm fine string at ss_cold makes a mid-tap step settle in about 1 us.
     - Blocks string_settling
     - Fine string of 16 rhigh units of 0.5 x 14 um, 0.72 MOhm at tt. The fine selector is
       tapered from 2 to 4 um to keep its capacitance off the taps.
     - settling bench, steps that change ROW onto fine tap 8, real comparator load (RF10).
       Row string_settling in CI, extracted string: met, 620 ns at ss_cold in both configurations.
   * - RF3
     - A 90 ns DAC pole and three 30 ns preamp poles leave about 263 uV of a 0.4 V step
       at the latch instant.
     - Blocks comparator_resolution at ss_cold
     - DAC source under 400 kOhm (357 kOhm at ss_cold, extracted), preamp tau 19 to 26 ns,
       bridge edges of 100 ps into local inverters.
     - comparator bench with the DAC stand-ins of RF14, 20 mismatch samples (signoff sim):
       worst residual at the latch instant 13.8 uV at ss_cold and 9.4 uV at ff_hot.
   * - RF4
     - An rppd coarse unit sized only by resistance has 0.67 to 3.2 % sigma, which gives
       1.1 to 5.6 LSB of worst INL over 20 samples.
     - Blocks inl
     - Coarse unit 6 x 9.5 um (57 um2 of body, about 0.21 % sigma).
     - Worst coarse endpoint INL of 20 mismatch samples on the extracted string, in the
       table below. Row string_coarse_inl in CI: met, worst 0.357 LSB over 20 samples. Row
       inl in CI (model, 20 samples at each corner): met, worst 0.355, 0.381 and 0.520 LSB at
       tt, ss_cold and ff_hot.
   * - RF5
     - Gain 6 a stage with the coupling dividers gives a chain gain of 115 to 146, and the
       unstored latch offset is 270 uV at the input.
     - Blocks comparator_resolution
     - Per-stage gain 7.3 to 10.1 with the storage-cap divider counted. The swing clamps
       are 0.5/0.13 um so that a stage that stores a large offset keeps its gain.
     - comparator bench, 20 mismatch samples (signoff sim): chain gain 1267 to 1445 at
       ss_cold and 434 to 546 at ff_hot.
   * - RF6
     - Binary trees and a full-window trim search need 185 to 300 CPU minutes in CI.
     - CI time
     - One-hot trees (the whole converter has 580 MOSFETs). The trim bench locates each
       transition with one conversion, sweeps half an LSB either side and widens only where the
       codes do not bracket it, and it places the second pass from the first. The extracted
       string is reduced for simulation (design notes).
     - The CI run on 9c8e70b, with the model, agreement, logic and flow benches, took 27.2
       minutes of wall time and 192 minutes of CPU on 8 cores. The comparator bench's step
       was then capped at 20 ns, and every whole-converter run holds at most two conversions
       (design notes, time step too small). The final figures are in the README. One
       conversion with its power-up costs about 60 s of CPU at tt on the extracted string.
   * - RF7
     - With the Cin plate precharged to VCM in cycle 1, the top plate is kicked by up to
       0.36 V half a cycle before AZ opens, leaving 1 to 4 LSB at ss_cold.
     - Blocks dc_error_corners
     - The top plates are precharged to VCM and the Cin plate tracks VIN from cycle 1, so
       AZ opens 2.3 us after the kick.
     - comparator bench at ss_cold prints the top-plate residual when AZ opens: -0.03 to
       -0.06 uV over 20 samples (signoff sim). convert bench inputs 3 and 1020 at ss_cold
       in CI: codes 3 and 1020 exactly, error_lsb 0 over the eight inputs.
   * - RF8
     - Cg sized for 4 LSB alone ignores the reference resistances and the selector, so the
       typical part trims at word 6 or 7.
     - Minor
     - Cg of 2.2 x 2.2 um (about 7.6 fF beside 1.5 pF) for 4 LSB plus the fixed drops.
     - trim bench at tt in CI: offset and gain words 9 and 9, offset and gain error 0.36 and 0.29 LSB before trim and
       -0.11 and -0.29 LSB after, eight DC inputs exact.
   * - RF9
     - VA from a high-resistance tap is kicked through Cr when the Cin plate jumps, which
       leaves up to 2.2 LSB at ss_cold.
     - Blocks model_agreement and dc_error_corners
     - Offset sub-ladder of 32 rppd units of 0.5 x 15 um (about 250 kOhm), with the kick
       2.3 us ahead of AZ (RF7).
     - comparator bench prints VA's deviation when AZ falls: 1.7 to 2.2 uV at ss_cold and
       21 to 23 uV at ff_hot over 20 samples (signoff sim), under 0.03 LSB. Row
       model_agreement in CI: met, 1 LSB at every corner (on the limit, see the datasheet).
   * - RF10
     - The settling bench loaded the top plates with a stand-in for an older, smaller preamp
       pair. With the real comparator the worst step took 717 ns at ss_cold.
     - Blocks string_settling
     - The bench loads the string with the real konlad_comparator after an auto-zero phase
       and starts from zero with ramped supplies, so no operating point comes from ngspice's
       transient fallback. The fine-string unit went from 16 to 14 um and the selector from
       3, 3, 4 and 6 um to 2, 2, 3 and 4 um.
     - settling at ss_cold (signoff sim): 579 ns on the schematic, 605 ns on the extracted
       string with every coupling kept, 620 ns on the reduced extraction. CI: met, 620 ns.
       At ff_hot the worst figure is 770 ns, set by the latch's kickback at the latch instant,
       769 ns after the step. The row is held at ss_cold only.
   * - RF11
     - A 0.8 V decision (VIN at one reference, VDAC at the other) drives the top plate below
       VSS, and the held sample moves by about 74 mV at tt. Over-range inputs are normal in a
       sensor channel.
     - The comparator row reads a full-scale decision as the MSB trial of a full-scale input
     - The comparator bench states that reading: the SAR never asks more of an in-range
       input than the 0.4 V MSB trial. The over-range cases are recorded below. The overrange
       bench converts VIN at 0 V and at VDD and then an in-range input, at every corner.
     - Rows overrange_saturation and overrange_recovery in CI: rail inputs give codes 0 and 1023 at every corner, and the
       conversion right after is exact at tt and ss_cold and 1 LSB low at ff_hot (code 1020 gives 1019
       there with no rail input before it too).
   * - RF12
     - At ff_hot the first preamp's AZ switch leaks into a top plate that sits near VSS, which
       fails 4 of 20 comparator samples and walks the held sample in conversions above about
       code 980.
     - Blocks comparator_resolution at ff_hot
     - The middle node of each stacked first-stage AZ switch is driven through a 0.73 pF plate
       from the bottom plate under its top plate, so the outer device sees only a few mV. Longer
       channels leak more per unit of on-conductance in this kit (design notes).
     - az_leakage bench at ff_hot: the leakage against plate voltage is in the table below.
       Row comparator_resolution in CI: met, no wrong decision in 20 samples at any corner. Codes 990, 1010 and 1023 at ff_hot
       (convert bench with those inputs, signoff sim) give 990, 1010 and 1022.
   * - RF13
     - Output offset storage samples the chain's noise at auto-zero, so the noise power of
       the open chain counts twice.
     - The stretch row read optimistic
     - The noise bench multiplies the open-chain estimate by the square root of 2 and prints
       the kT/C noise of the two top plates beside it.
     - noise bench (signoff sim): 122, 102 and 146 uV rms at tt, ss_cold and ff_hot, kT/C
       74, 62 and 87 uV, with the operating point converged at ss_cold (design notes). The
       stretch row preamp_noise is missed and listed.
   * - RF14
     - The comparator bench drove VDAC from 10 kOhm and from 400 kOhm with 150 fF, faster
       than the built DAC at ss_cold.
     - Degrades the comparator evidence at ss_cold
     - Stand-ins of 82 kOhm with 150 fF (coarse node through the fine selector) and 380 kOhm
       with 160 fF (mid tap), each above the extracted string's figures at ss_cold and
       stated beside them in the bench.
     - comparator bench prints dac_tau_ns: 95 ns at ss_cold with the real comparator load,
       against about 78 ns of the extracted string in the settling bench.
   * - RF15
     - With one conversion a quarter-LSB step, noise leaves more than 0.5 LSB of gain error
       after trim in a few percent of parts.
     - Production yield
     - The production procedure converts each step eight times. The noiseless trim bench
       keeps one conversion a step.
     - Trim cases with eight conversions a step at 0.16 and 0.25 LSB rms of input noise
       (tests/cases/trim) pass in make test. The datasheet states the procedure (Trim).
   * - RF16
     - The agreement bench converted the eight DC inputs, which sit at code centres, so it
       failed only past about 1.5 LSB of model error, and its model carried noise while the
       transistor runs are noiseless.
     - The model's proof of INL could barely fail
     - The agreement model runs without noise. It finds its own transitions into codes 2,
       400 (a fine-segment boundary), 512 (a coarse-row boundary) and 1022 on a fine ramp,
       and the transistors convert a pair a quarter LSB either side of each. A pair whose
       transistor codes differ from the model's is counted in model_bracket_misses, which a
       row of the project's own holds at 0. The convert bench keeps the eight DC inputs.
     - Agreement bench: worst code difference 1, 0 and 1 LSB and bracket misses 1, 0 and 4
       at tt, ss_cold and ff_hot. The check now fails where the model is off by more than a
       quarter LSB: at tt near full scale, and at ff_hot at all four transitions (codes 2,
       400, 512 and 1022). Listed in the pending list.
   * - RF17
     - The reduction of the extracted string grounded the coupling from the control lines
       and their local complements into VDAC, the fine taps and the row buses, so every
       extracted run missed the kick of a trial's own control edge.
     - Settling, the DAC time constant and the model's tau were taken without the kick
     - Not built yet. A reduction that kept every coupling with a switching net (3165
       couplings against 182) settled 15 ns faster at ss_cold, which showed that grounding
       the kick had erred slow, but it made the whole-converter run with codes 511 and 512
       stop on its time step under every solver set, at ff_hot and at ss_cold, and so did a
       version with only the switching-to-DAC couplings. With the clock edges on breakpoints
       (RF18) the convert runs on the kick-keeping reduction no longer stop, but they take
       about a quarter more CPU at ss_cold, which make test's 150 CPU minutes cannot carry as
       the runs stand (141.2 used). The first reduction stays (design notes, pending list).
     - settling at ss_cold with the kick kept (signoff sim, both configurations): 605 ns
       against 620.1 ns. Convert runs with codes 511 and 512 by hand at ss_cold and ff_hot:
       stopped with the kick kept, ran through with the first reduction. Convert bench on
       a914a75 with the kick kept (signoff sim at ss_cold and ff_hot): the same eight codes at
       each corner, no retry, 420 s of CPU at ss_cold against 336 s.
   * - RF18
     - Whole-converter runs stopped with a time step of 2.5e-20 s 0.3 ns into a clock edge,
       where the clock crossed the logic's input bridge, and leaned on a retry under other
       solver sets, which did not mend every such stop.
     - Whole-converter runs depended on a retry, and the XSPICE trtol lever was blocked
     - CLK, RST_N, STCONV and the trim words reach the logic as logic events from a
       d_source, and the latch takes its clock through an output bridge. The stops that
       remained came from the first step after a clock edge: ngspice tried 2 ns, longer than
       the logic's 1 ns output delay, and where Newton failed on it, it failed at every
       smaller step, since d_cosim had already run the logic past the edge; and the latch's
       clock, from an output bridge inside the converter, ended its edge on no breakpoint.
       The latch's clock buffer now takes CLK as an analog pwl waveform with 100 ps edges
       (CLK_ANALOG), so every clock edge starts and ends on a breakpoint, and ngspice's
       breakpoint rule holds the first step after it to a tenth of the edge (design notes).
       Every whole-converter bench prints solver_retries, held at 0 by rows of the project's
       own. The decks run at XSPICE
       trtol 7, and the retry stays as a net.
     - Six decks that had stopped at clock edges (convert codes 3 and 130 at ss_cold under
       five option sets, and a trim sweep at tt) run through with the analog clock, by hand;
       the trim bench at tt and the convert bench at ss_cold need no retry with the same
       codes and trim figures (signoff sim). The 8-core run and the two-core CI run on
       a914a75 print solver_retries 0 in every bench at every corner.
   * - RF19
     - make test took 269 CPU minutes on 8 cores, and no complete two-core CI run had been
       made.
     - No later work would land on a two-core machine
     - XSPICE trtol 7 in the whole-converter and comparator decks, and a run's logic inputs
       as events, which cut one two-conversion deck at tt from about 150 s to about 90 s of
       CPU on the first reduction, and the clock edges on breakpoints (RF18), which removed
       the retries and the thrown-away first steps after each edge. Every locked row keeps
       its corners, samples and inputs.
     - 8-core run: 141.2 minutes of CPU and 20.8 minutes of wall time for the tests and both
       configurations, with no solver retry. Complete CI run on two cores (taskset -c 0,1,
       clean clone of a914a75): green in 66.0 minutes of wall time and 127.7 minutes of CPU
       (README). A later complete CI run on 8 cores (fresh clone of 66e66f1, same decks) took
       153.9 CPU minutes, the same whole-converter decks 8 % slower, so the 150 minutes are
       not held with margin (pending list).
   * - RF20
     - Model terms typed where they should be measured: the plate sizes in the offset block,
       a fixed 20 ns control delay, the DAC time constant from the 63 % point of one step,
       and the DAC controls driven from ideal sources counted from the ideal edge.
     - The model and the settling figure could drift from the circuit unseen
     - The offset block reads the cap_cmim sizes of Cin and Cg from the netlist under judgment.
       The DAC block clocks a register stand-in (a d_dff with the logic's output delay)
       through the logic's input and output bridges into the string's own inverters, measures
       the control delay from CLK at VDD/2 to the switch's gate, and the model takes it. The
       DAC time constant is fitted to the tail of the step from the clock edge. The settling
       bench drives ROW, COL and FINE the same way and counts each step from its clock edge.
     - Agreement bench: control delay 1.16, 1.20 and 1.13 ns and
       DAC time constant from the tail 39.2, 57.0 and 24.4 ns at tt, ss_cold and ff_hot, with Cin
       and Cg read from the netlist (1502.9 and 7.612 fF). Settling in the same run, counted
       from the clock edge: 621.1 ns at ss_cold.
   * - RF21
     - The model's 1024 levels came from the string with nothing on VDAC, so the front
       end's leakage at ff_hot was missing from them.
     - The main figure read optimistic at the hot corner
     - The level block loads VDAC with the real konlad_frontend holding a sample. The loaded
       sweep runs where the drop at tap 0 shows the leakage (over 0.001 LSB), which is at
       ff_hot. At tt and ss_cold it is left out, which bounds the missed leakage at about
       0.03 and 0.01 LSB (design notes, pending list).
     - Linearity without mismatch at ff_hot (signoff sim): worst INL 0.455 LSB against 0.305
       LSB without the front end; 20 samples in the 8-core run: worst INL 0.603 LSB
       at ff_hot.
   * - RF22
     - The layout's only fault drew one coarse unit with a second PCell at one special-cased
       position, a slip that no loop of the script would make.
     - The layout's faults did not test a slip that the script could make
     - A second fault in signoff/string.toml makes the link loop of the coarse array take the
       column on the right as the next unit in every row, forgetting that odd rows run
       reversed. LVS refuses it on connectivity (93 rppd in the layout against 95, and 43
       unmatched nets). The first fault stays.
     - signoff run of signoff/string.toml on aaf71dc: both layout faults caught by LVS, and
       the unpatched string DRC-clean and LVS-matched.
   * - RF23
     - The string's layout script routes by a channel router of its own, its Metal4 control
       trunks cross the fine string and the selector rows, and about two fifths of its box
       is empty.
     - Area, coupling into the DAC path, and the layout's maintainability
     - Not built yet. The column lines, row buses and selector trees will be drawn
       explicitly beside the array, without a router, when the string is next redrawn for
       the macro floorplan. Until then the layout stands as it is. RF17's reduction moves the
       trunks' coupling into the DAC path to ground in every extracted run, so those runs miss
       the kick of the trunks as well (RF17, pending list).
     - None yet
   * - RF24
     - At ff_hot the transistor converter's transitions into codes 511, 512 and 513 lay 0.93,
       0.41 and -0.11 LSB from the model's, so codes 511 and 512 were about half an LSB narrow,
       and the error changed sign across the carry, where the trial histories are mirror
       images.
     - Blocks the DNL limit at ff_hot on the circuit
     - The history bench (benches/history.py) drives the schematic comparator through the
       SAR's own trial levels into the transitions into codes 2, 511, 512, 513 and 1022 and
       splits the error between histories by held node. The cause is the input pairs' gate
       current at 105 C. The pairs went from 8/0.5 to 2/0.25 um, Cin to 3 pF and the storage
       plates from 11.5 to 28 um square (design notes, History of a conversion held at 105 C,
       with the three attempts). The remaining 0.13 LSB at ff_hot is not yet a term of the
       model.
     - History bench (signoff sim, 2026-12-26, schematic): 991, 229 and 54 uV before, 103.3,
       21.5 and 5.5 uV after at ff_hot, tt and ss_cold, against 78 uV, so the row is missed at
       ff_hot (pending list); 103.3, 21.6 and 5.5 uV in the 8-core run on 21b81fd. The comparator bench made
       no wrong decision in 20 samples at every corner, the three CMFB margins, start-up and
       the AZ time constant stay met, and the agreement bench's pairs at codes 511, 512 and 513
       agree with the model at every corner.
   * - RF25
     - The locked row model_agreement is defined over the eight DC inputs, but the agreement
       bench took code_diff_lsb over the bracket pairs. A pair counted only as a miss or not,
       so it could neither size nor sign a miss, and the lower input of every pair was its
       deck's first conversion after power-up.
     - A locked row measured another figure than the one its limit names
     - The agreement bench converts the eight DC inputs again and takes code_diff_lsb over
       them alone. Every pair follows a DC input in its own deck, so no bracket input is a
       deck's first conversion, while the DC input that leads each deck still is. Each pair
       prints its own figure, bracket_shift_CODE_lsb, from the sum of its two codes (0 within
       a quarter LSB of the model's transition, 0.5 a quarter to three quarters above it, -1
       three quarters to 1.25 below it), and a line that says which side. The pairs sit at
       codes 2, 400, 511, 512, 513 and 1022, so the carry into 512 is among them.
     - Agreement bench in the 8-core run on 21b81fd: code_diff_lsb 0 and model_bracket_misses
       0 at every corner, and no pair shifted. At ff_hot nine decks that converted one input
       three times gave the same code each time from 511.1 to 511.9 LSB (design notes, First
       conversion after power-up). Unit tests in tests/test_agreement.py pass.
   * - RF26
     - spice/konlad_adc.sp has a second clock port, 1 kOhm stands for the latch's clock
       buffer, and the offset block opens AZ at the latch's clock edge while the converter
       opens it one logic output delay later.
     - The macro would carry two clock pins, and the block's timing is not the converter's
     - The offset block opens AZ logic_delay after the edge, with the delay written from the
       bridges file, and it drives VCM, VA and VB through single poles fitted to the extracted
       string's impedance, because the latch's kick on VCM is stored otherwise (design notes,
       Offset block opened AZ at the latch's clock edge). The 1 ns is a bound from the routed
       logic (CLK to AZ 0.95 ns at its slow corner and 0.36 ns at its fast corner, OpenSTA on
       the flow's result). Not built yet: the single CLK pin and the latch's clock buffer,
       which come with the drawn comparator.
     - Linearity bench without mismatch (signoff sim, 2026-12-26): offset 6.4, 9.2 and 34.1 uV
       at tt, ss_cold and ff_hot; the agreement bench of the CI run compares it with the
       transistors
   * - RF27
     - benches/model.py typed the cap_cmim area density as 1.5 fF/um2 at every corner, while
       the kit scales it by 0.9 at ff_hot and 1.1 at ss_cold, so c_in_ff read 1502.9 fF at
       every corner.
     - Minor: a printed figure was 10 % off at two corners, and Cg/Cin barely moves
     - The plates block (benches/blocks/cmim_density.sp) reads the area and perimeter density
       of cap_cmim from the kit's model at the corner, ahead of every other block run. Cin and
       Cg are sized from it, and the offset block is written with them.
     - Agreement bench in the 8-core run on 21b81fd: area density 1.5, 1.65 and 1.35 fF/um2
       give c_in_ff 3004.3, 3304.0 and 2704.6 fF at tt, ss_cold and ff_hot (Cin is now
       44.7 x 44.7 um). The unit tests of the density in tests/test_model.py pass.
   * - RF28
     - The RF23 row said that the reduction keeps the control trunks' coupling into the DAC
       path, which layout/reduce_extraction.py grounds. The datasheet gave the DAC time
       constant at ss_cold as 68 to 76 ns, over its budget, while the tail fit gives 57.0 ns.
       The README's INL row showed 0.397 LSB of margin without saying that the model misses
       the transistors by more than a quarter LSB at ff_hot.
     - Documents claimed what the code does not do
     - The RF23 row says that the reduction grounds that coupling. The datasheet quotes the
       tail fit at ss_cold. The README's DNL and INL rows, both worst at ff_hot, said that the
       transistors disagree with the model there until model_bracket_misses reached 0, which
       it did with the carry brackets in the 8-core run on 21b81fd; the README now says that
       the model carries the comparator's history term.
     - Reading. The 57.0 ns was the agreement bench's tail fit at ss_cold in the 8-core run on
       a914a75; with Cin doubled it is 54.3 ns in the 8-core run on 21b81fd, and the datasheet
       quotes that.
   * - RF29
     - A clean-clone run of 07e8260 took 159.0 CPU minutes on 8 cores, over the 150 that make
       test is held to, and the next changes add runs.
     - CI bound missed
     - The whole-converter decks stop right after their last code and take a 50 ns step
       ceiling, the trim bench sweeps half an LSB either side and places its second pass from
       the first (design notes, Time steps, read-out and trim sweeps), the comparator, offset
       and history decks clock through pwl edges on breakpoints, and each bench takes an eighth
       of the cores because signoff already fills them.
     - 8-core run of bash .ci/run on a clean clone of 21b81fd: green, 25.1 minutes of wall time
       and 142.6 minutes of CPU. Two-core run (taskset -c 0,1, clean clone of 870ccdb, same
       decks): green in 75.0 minutes of wall time and 144.5 minutes of CPU, same figures.
   * - RF30
     - Trials alternating 0.4 V decisions and +/-390 uV tests: one ff_hot sample decides +390 uV
       wrong.
     - Blocks comparator_resolution
     - Bootstrap plates 0.73 pF, outer AZ devices 1 um (design notes).
     - 8-core run on 9976b68, comparator bench: no wrong decision, 20 samples a corner.
   * - RF31
     - Pin tables omit CLK_ANALOG and its 1 kOhm buffer stand-in; "eight DC inputs" unnamed.
     - Documents
     - Pin rows, pending row latch-clock-buffer, code centres named.
     - None; documents only.
   * - R2-1
     - One LSB is about 27 Ohm of coarse string, so a 14 Ohm row turn adds 0.5 LSB at
       code 256, and a capacitance-only extraction hides it.
     - Blocks dnl once the string is drawn
     - Row turns and reference feeds in Metal1 and Metal2 strips with via arrays. The layout
       script sums every string-current path from the drawn geometry at the kit's maximum
       sheet and via resistance, and writes them for the model.
     - Row string_wire_drop in CI (signoff/string.toml): met, 0.040 LSB (0.785 Ohm on the VREFH feed to gain word 0).
       The model adds every path's maximum resistance to the string levels (benches/model.py,
       with known-answer tests in tests/test_model.py); at tt this moves the levels by -0.067
       to +0.008 LSB.
   * - R2-2
     - Read literally, a conversion started from idle could begin in cycle 2 and give AZ
       a third of its time after a full-scale input step.
     - Blocks dc_error_corners for the first conversion after idle
     - A separate idle state with cycle 1's outputs. The edge that samples STCONV, in idle
       or at the end of cycle 13, starts a full cycle 1, so a conversion always has 13
       clocks.
     - Icarus tests of konlad_sar (idle start, back-to-back and reset cases) pass in
       make test. Every whole-converter run starts with a full-scale input step made
       30 ns before the edge that samples STCONV.
   * - R2-3
     - With about 0.16 LSB rms of noise against quarter-LSB steps, a good part often reads
       63, 64, 63, 64 across a transition, and a trim computation that rejects reversals
       or takes the first crossing fails or varies.
     - Yield loss in production trim
     - The computation takes each transition at its 50 % point by the area under the
       code sweep, and accepts reversals inside a window around the transition.
     - Noisy synthetic sweeps with known answers (tests/cases/trim) pass in make test.
       Transient runs have no device noise, so the trim bench itself never shows it.

Single-device rows of the tap tree
----------------------------------

The specification names transmission-gate trees. Rows 0 and 1 (0.2 to 0.6 V) use NMOS
column and row switches only, and row 3 (0.8 to 1.0 V) PMOS only, because there one device
passes the tap at every corner and a PMOS beside it would only add leakage into the string
at 105 C. The worst column-plus-row switch resistance over the row's 16 segments, from
string_dc on the extracted string (signoff sim at the corners, make crossings at the
crossings):

.. list-table::
   :header-rows: 1

   * - Corner
     - Row 0 (NMOS), Ohm
     - Row 3 (PMOS), Ohm
   * - tt
     - 229
     - 666
   * - ss_cold
     - 421
     - 921
   * - ff_hot
     - 195
     - 511
   * - ss_cold_fast_rc
     - 417
     - 914
   * - ff_hot_low_vdd_slow_rc
     - 293
     - 728
   * - ss_hot_fast_rc
     - 366
     - 896

Both stay below the 1663 Ohm of row 2 at ss_cold, which sets the boundary step.

INL budget of the string
------------------------

The switch leakage at 105 C bowed the coarse nodes by 0.43 LSB at ff_hot. With the wells
on VREFH and the NMOS-heavy rows it is 0.100 LSB (string_dc, extracted, no mismatch), held
by the project's row string_leakage_bow. The worst endpoint INL of the 65 coarse nodes over
20 mismatch samples, extracted string:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst of 20, LSB
     - Run
   * - tt
     - 0.357
     - CI, row string_coarse_inl (string_inl, one operating point a sample)
   * - ss_cold
     - 0.347
     - signoff sim string_dc, 20 samples
   * - ff_hot
     - 0.425
     - signoff sim string_dc, 20 samples

Leakage of the first AZ switch
------------------------------

az_leakage bench at ff_hot (signoff sim on 9976b68) with the middle node left at its own DC
level, which is the leakage that the bootstrap removes. Currents into the top plate in pA:

.. list-table::
   :header-rows: 1

   * - Top plate, V
     - 0.40
     - 0.20
     - 0.10
     - 0.05
     - 0.02
     - 0.00
     - -0.05
   * - AZ switch
     - -1.9
     - 0.6
     - 34.2
     - 133.2
     - 293.7
     - 495.6
     - 1821
   * - Plate total
     - 4.5
     - 16.5
     - 58.5
     - 163.3
     - 327.9
     - 532.9
     - 1867

Over-range decisions
--------------------

Comparator decisions after an over-range overdrive, run once outside CI with the comparator
bench's input and step changed, no mismatch. Each entry gives the wrong decisions among the
three +/-390 uV tests and how far the held sample moved.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - 0.8 V down (VIN at VREFH, VDAC to VREFL)
     - 1, 68.4 mV
     - 1, 3.94 mV
     - 1, 182 mV
   * - 0.8 V up (VIN at VREFL, VDAC to VREFH)
     - 0, 7.4 uV
     - 0, 1.0 uV
     - 0, 46 uV
   * - VIN at VDD, VDAC at mid-scale
     - 1, 445 uV
     - 0, 15.8 uV
     - 1, 59.0 mV
   * - VIN at 0 V, VDAC at mid-scale
     - 0, 10.4 uV
     - 0, 2.2 uV
     - 2, 57 uV

A case that drives the top plate below VSS still loses the held sample, which the bootstrap
does not cover. In a conversion this happens only for an input beyond a reference, and the
sample is taken again in the next conversion, as the overrange bench shows.

Crossings
---------

``make crossings`` ran the shortest benches of every block (string_dc, settling, startup,
cmfb and the comparator without mismatch) at three crossings of the corners, on 2026-12-25.
The rows of signoff/konlad.toml apply unchanged.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_fast_rc
     - ff_hot_low_vdd_slow_rc
     - ss_hot_fast_rc
   * - Process, supply, temperature, passives
     - ss, 1.14 V, -40 C, bcs
     - ff, 1.14 V, 105 C, wcs
     - ss, 1.14 V, 105 C, bcs
   * - reference_current, uA (at most 40)
     - 32.8
     - 26.5
     - 32.2
   * - segment_boundary_step, LSB (at most 0.1)
     - 0.086
     - 0.053
     - 0.067
   * - fine_string_units (at least 160)
     - 1689
     - 1616
     - 1178
   * - string_leakage_bow, LSB (at most 0.15)
     - 0.026
     - 0.198, missed and listed
     - 0.073
   * - string_settling, ns (at most 700)
     - 437
     - 494
     - 374
   * - CMFB phase margin, worst of three, deg (at least 60)
     - 63.8
     - 76.0
     - 68.0
   * - bias start-up, us (at most 20)
     - 0.93
     - 0.92
     - 0.92
   * - comparator wrong decisions, no mismatch (0)
     - 0
     - 0
     - 0

The bow at the fast-hot crossing with low supply is 0.198 LSB. With one segment selected for
every node it stays under 0.1 LSB there (operating points at segments 24 and 40), so the
extra depends on which segment is selected. The likely source is the selected row's off PMOS
switches, whose gates sit only 0.14 V above their VREFH wells at 1.14 V, but this is not
confirmed. It is listed in signoff/pending.
