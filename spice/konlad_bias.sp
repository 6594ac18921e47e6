* konlad_bias: mirror distribution of the bench current

.subckt konlad_bias VDD VSS IBIAS IBN1 IBN2 IBN3 IBC1 IBC2 IBC3

* 1 um fingers throughout so that the ratios are finger counts
* L = 2 um keeps the outputs flat across the 0.5 to 0.7 V of the preamp diodes. They still sit
* that far above the 0.33 V diode, so each output carries about 15% more than its ratio.
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=5u l=2u ng=5 ad=1.1p as=1.1p pd=8.2u ps=8.2u

* preamp tails, 2.3 uA each
xtail_1 IBN1 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xtail_2 IBN2 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xtail_3 IBN3 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* CMFB amplifiers, 1.15 uA each
xcmfb_1 IBC1 IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcmfb_2 IBC2 IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcmfb_3 IBC3 IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends konlad_bias
