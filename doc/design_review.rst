Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases
through it at the worst corner and reported only faults they could show, each with its
failing case. A second reading of the plan and the specification raised three more cases
(R2-1 to R2-3). The table keeps each finding, the fix as built, and the run that covers it.
Figures are from schematic simulation. Runs named ``signoff sim`` were made while the
blocks were designed. Runs named CI come from ``signoff run signoff/konlad.toml`` as
``make test`` calls it, in the CI run of 2026-12-24 on a clean clone.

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
     - Two-level one-hot tap trees (column and row switch in series). Switches are sized
       from their resistance at ss_cold and split by row: row 0 NMOS only, row 3 PMOS
       only, rows 1 and 2 both.
     - string_dc: worst coarse-path resistance 1710, 474 and 1709 Ohm and worst boundary
       step 0.046, 0.036 and 0.075 LSB at ss_cold, ff_hot and the slow-cold crossing
       (the crossing by hand-built header). Row segment_boundary_step in CI: met, worst 0.046 LSB (ss_cold).
   * - RF2
     - A 1 to 2 MOhm fine string at ss_cold makes a mid-tap step settle in about 1 us.
     - Blocks string_settling
     - Fine string of 16 rhigh units, 0.82 MOhm at tt. The fine selector is tapered from
       3 to 6 um to keep its capacitance off the taps.
     - settling bench (steps that change ROW, four of them onto fine tap 8): 641 ns at
       ss_cold, 462 ns at tt. Row string_settling in CI: met, 641 ns.
   * - RF3
     - A 90 ns DAC pole and three 30 ns preamp poles leave about 263 uV of a 0.4 V step
       at the latch instant.
     - Blocks comparator_resolution at ss_cold
     - DAC source under 400 kOhm (376 kOhm at ss_cold), preamp tau 19 to 26 ns, bridge
       edges of 100 ps into local inverters.
     - comparator bench, both pairings (0.4 V step through the coarse-node source, 16-LSB
       step through the mid-tap source): no wrong decision and a worst residual at the latch instant of 5.1, 3.7 and 8.3 uV at tt, ss_cold and ff_hot (signoff sim, no mismatch)
   * - RF4
     - An rppd coarse unit sized only by resistance has 0.67 to 3.2 % sigma, which gives
       1.1 to 5.6 LSB of worst INL over 20 samples.
     - Blocks inl
     - Coarse unit 6 x 9.5 um (57 um2 of body, about 0.21 % sigma).
     - string_dc with 20 mismatch samples at tt: worst coarse endpoint INL 0.38 LSB.
       Row string_coarse_inl in CI: met, worst 0.38 LSB over 20 samples. The systematic bow at ff_hot is 0.43 LSB
       from PMOS junction leakage.
   * - RF5
     - Gain 6 a stage with the coupling dividers gives a chain gain of 115 to 146, and the
       unstored latch offset is 270 uV at the input.
     - Blocks comparator_resolution
     - Per-stage gain 7.3 to 10.1 with the storage-cap divider counted, chain gain 526 to
       1313 over corners (AC run of the preamps).
     - comparator bench prints chain_gain beside wrong_decisions: chain gain 867, 1360 and 480 at tt, ss_cold and ff_hot; with 20 mismatch samples at ff_hot the chain gain is 370 to 500 and 4 samples make one wrong decision (listed as open)
   * - RF6
     - Binary trees and a full-window trim search need 185 to 300 CPU minutes in CI.
     - CI time
     - One-hot trees (the whole converter has 580 MOSFETs). The trim bench
       locates each transition with one conversion and steps only 1 LSB either side.
     - One conversion with its power-up costs 51 s of CPU at tt and 56 s at ss_cold
       (convert bench with one input). The
       trim bench took 13 minutes of wall time with six runs in parallel. Bench wall
       times of the CI run are in the README.
   * - RF7
     - With the Cin plate precharged to VCM in cycle 1, the top plate is kicked by up to
       0.36 V half a cycle before AZ opens, leaving 1 to 4 LSB at ss_cold.
     - Blocks dc_error_corners
     - The top plates are precharged to VCM and the Cin plate tracks VIN from cycle 1, so
       AZ opens 2.3 us after the kick.
     - comparator bench at ss_cold prints the top-plate residual when AZ opens:
       -0.04 uV. convert bench inputs 3 and 1020 at ss_cold in CI: codes 3 and 1020 exactly, error_lsb 0 over the eight inputs.
   * - RF8
     - Cg sized for 4 LSB alone ignores the reference resistances and the selector, so the
       typical part trims at word 6 or 7.
     - Minor
     - Cg of 2.2 x 2.2 um (about 7.6 fF beside 1.5 pF) for 4 LSB plus the fixed drops.
     - trim bench at tt: offset and gain words 9 and 9, gain error before trim
       0.29 LSB.
   * - RF9
     - VA from a high-resistance tap is kicked through Cr when the Cin plate jumps, which
       leaves up to 2.2 LSB at ss_cold.
     - Blocks model_agreement and dc_error_corners
     - Offset sub-ladder of 32 rppd units, 248 kOhm at tt and at most 270 kOhm over
       corners, with the kick 2.3 us ahead of AZ (RF7).
     - comparator bench at ss_cold prints VA's deviation when AZ falls: 1.8 uV.
   * - R2-1
     - One LSB is about 27 Ohm of coarse string, so a 14 Ohm row turn adds 0.5 LSB at
       code 256, and a capacitance-only extraction hides it.
     - Blocks dnl once the string is drawn
     - Not built yet. The rule (wire and via resistance extracted on every path that
       carries string current) is on the pending list with the drawn string.
     - None yet.
   * - R2-2
     - Read literally, a conversion started from idle could begin in cycle 2 and give AZ
       a third of its time after a full-scale input step.
     - Blocks dc_error_corners for the first conversion after idle
     - A separate idle state with cycle 1's outputs. The edge that samples STCONV, in idle
       or at the end of cycle 13, starts a full cycle 1, so a conversion always has 13
       clocks.
     - Icarus tests of konlad_sar (idle start, back-to-back and reset cases) pass in
       make test. Every whole-converter run starts with a full-scale input step made
       30 ns before the edge that samples STCONV; the trim bench converts the eight inputs
       this way with error_lsb 0.
   * - R2-3
     - With about 0.16 LSB rms of noise against quarter-LSB steps, a good part often reads
       63, 64, 63, 64 across a transition, and a trim computation that rejects reversals
       or takes the first crossing fails or varies.
     - Yield loss in production trim
     - The computation takes each transition at its 50 % point by the area under the
       code sweep, and accepts reversals inside a window around the transition.
     - Noisy synthetic sweeps with known answers (tests/cases/trim) pass in make test.
       Transient runs have no device noise, so the trim bench itself never shows it.
