* konlad_preamp: auto-zeroed preamplifier with output offset storage

.subckt konlad_preamp VDD VSS INP INN OUTP OUTN VCM AZ IBN IBC CMO CMI AZMIDP AZMIDN

* local AZ driver
xaz_inv_n az_b AZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xaz_inv_p az_b AZ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xaz_buf_n az_d az_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xaz_buf_p az_d az_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input AZ switches
* NMOS only, since VCM is 0.4 V. Each switch is two devices in series, and the middle node is
* a port. In the first preamp konlad_frontend drives it through a capacitor from the
* plate under the input, so that while AZ is low the middle node moves with the input node and
* the outer device sees almost no voltage. Without that, an input near VSS (the MSB trial of a
* full-scale input) draws about 0.2 nA from VCM at ff_hot and walks the stored offset.
* The inner device is narrow because its leakage is what the bootstrap plate must absorb. The
* outer device is wider, which pays back the bootstrap plate's share of the AZ time constant
* of the top plates at ss_cold; with the middle node following, its own leakage is small.
xaz_p_outer INP az_d AZMIDP VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xaz_p_inner AZMIDP az_d VCM VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xaz_n_outer INN az_d AZMIDN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xaz_n_inner AZMIDN az_d VCM VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* bias diodes, fed by the currents that konlad_bias sinks
* tail 4:1 of IBN, each CMFB tail 2:1 of IBC
xbias_n IBN IBN VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbias_c IBC IBC VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input stage
* The gates sit on held plates, and their tunnelling current at 105 C follows the pair's
* imbalance and so the conversion's history. It grows with W far more than with L, so the pair
* is narrow and short: against 8/0.5, 2/0.25 cut the history error at ff_hot from about 1 mV
* to about 0.1 mV, still above 0.1 LSB, at the cost of flicker noise that 8/0.5 kept lower.
xtail tail IBN VDD VDD sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xin_p amp_n INP tail VDD sg13_lv_pmos w=2u l=0.25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin_n amp_p INN tail VDD sg13_lv_pmos w=2u l=0.25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CMFB-controlled loads
* Short L keeps the gate area on CMO small, which sets the second pole of the CMFB loop.
xload_p amp_p CMI VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_n amp_n CMI VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* gain resistors and CM sense
* 250 kOhm rppd halves set the gain with little temperature drift; their midpoint is the output CM.
xsense_p amp_p cm_sense VSS rppd w=0.5u l=48u b=9
xsense_n cm_sense amp_n VSS rppd w=0.5u l=48u b=9

* bandwidth caps
* The pair to cm_sense bypasses the sense resistors for the CMFB loop. The pair to VSS is
* common-mode load that holds the CMFB crossover down while AZ is low.
xband_p amp_p cm_sense cap_cmim w=6.3u l=6.3u
xband_n amp_n cm_sense cap_cmim w=6.3u l=6.3u
xdamp_p amp_p VSS cap_cmim w=3.5u l=3.5u
xdamp_n amp_n VSS cap_cmim w=3.5u l=3.5u

* output swing clamps
* Hold the outputs within about one threshold of each other so that the next stage's
* floating plates stay well above VSS after a full-scale decision. L = 0.13 um has the
* highest threshold of this kit's NMOS, and the clamps must stay off at the 0.25 V output
* offset that a stage can store at ff_hot. A 0.5 um clamp conducted there and cut the stage
* gain by half.
xclamp_p amp_p amp_p amp_n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xclamp_n amp_n amp_n amp_p VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* CMFB amplifier
* The CMO diode is 1/4 of a load, so 1 uA in it asks for 4 uA in each load.
* The narrow 1/0.5 pair has less gm than a weak-inversion pair and keeps the loop gain near 16.
xcm_tail cm_tail IBC VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcm_sense cm_drain cm_sense cm_tail VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcm_ref CMO VCM cm_tail VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcm_diode_d cm_drain cm_drain VSS VSS sg13_lv_nmos w=0.25u l=1u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
xcm_diode_o CMO CMO VSS VSS sg13_lv_nmos w=0.25u l=1u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u

* offset storage caps, TopMetal1 plate on the floating far side
* The next stage's gate current walks these plates during a conversion, so they are large.
xstore_p OUTP amp_p cap_cmim w=28u l=28u
xstore_n OUTN amp_n cap_cmim w=28u l=28u

.ends konlad_preamp
