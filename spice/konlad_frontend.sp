* konlad_frontend: bottom-plate sampler and charge-redistribution input

.subckt konlad_frontend VDD VSS VIN VDAC VREFL VA VB SAMPLE CONV TOPP TOPN BOOTP BOOTN

* local drivers
* SAMPLE_B and CONV_B come first so that every bridge output sees one inverter gate.
xsample_inv_n sample_b SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsample_inv_p sample_b SAMPLE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsample_buf_n sample_d sample_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsample_buf_p sample_d sample_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xconv_inv_n conv_b CONV VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xconv_inv_p conv_b CONV VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xconv_buf_n conv_d conv_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xconv_buf_p conv_d conv_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input sampler, VIN to the Cin plate
* 10 um TG is about 3.4 kOhm at 0.6 V at ss_cold: (1 k + 3.4 k) 1.5 pF = 6.6 ns
xsampler_n bottom_in sample_d VIN VSS sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xsampler_p bottom_in sample_b VIN VDD sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u

* DAC switch, VDAC to the Cin plate
* 4 um is about 10 kOhm at ss_cold, small beside the string's 400 kOhm, and keeps VDAC lightly loaded
xdac_switch_n bottom_in conv_d VDAC VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xdac_switch_p bottom_in conv_b VDAC VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* gain trim plate Cg, VREFL while sampling and VDAC while converting
* 7.6 fF only, so minimum switches settle it in well under 1 ns
xgain_ref_n bottom_gain sample_d VREFL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgain_ref_p bottom_gain sample_b VREFL VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgain_dac_n bottom_gain conv_d VDAC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgain_dac_p bottom_gain conv_b VDAC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* reference plate Cr, VA while sampling and VB while converting
* VA and VB sit near 0.2 V where the NMOS carries the TG, and the sub-ladder behind them dominates
xref_a_n bottom_ref sample_d VA VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xref_a_p bottom_ref sample_b VA VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xref_b_n bottom_ref conv_d VB VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xref_b_p bottom_ref conv_b VB VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* capacitors
* Metal5 plate (MINUS) on the driven side, TopMetal1 plate on the top-plate nodes.
* Cr is built from copies of the Cin and Cg layouts so that Cr = Cin + Cg tracks over process.
* Cin is 3 pF so that the first pair's gate current moves the top plates by little, and the
* AZ time constant that it sets stays under 100 ns at ss_cold.
xcin TOPP bottom_in cap_cmim w=44.7u l=44.7u
xcg TOPP bottom_gain cap_cmim w=3.11u l=3.11u
xcr_main TOPN bottom_ref cap_cmim w=44.7u l=44.7u
xcr_trim TOPN bottom_ref cap_cmim w=3.11u l=3.11u

* AZ switch bootstrap, to the middle nodes of the first preamp's input AZ switches
* The middle node follows the plate under the input, so the outer device has almost nothing
* across it. While a 0.4 V decision holds TOPP near VSS, the inner device passes about 1 nA
* from VCM into the middle node at ff_hot, which then leaks on into TOPP. 0.73 pF keeps that
* rise, and the charge that AZ's opening leaves on the node, to a few mV; 40 fF let it rise
* 40 mV above TOPP. The middle node floats while converting, so the plate loads its bottom
* plate's source only through the node's small parasitic.
xboot_p BOOTP bottom_in cap_cmim w=22u l=22u
xboot_n BOOTN bottom_ref cap_cmim w=22u l=22u

* plate and wire parasitics
* Metal5 plates to substrate, estimate 0.01 fF/um2 over 1000 um2
cbottom_in bottom_in VSS 10f
cbottom_ref bottom_ref VSS 10f
* wire estimate, top plate to first preamp, 120 um at 0.1 fF/um
ctop_p TOPP VSS 12f
ctop_n TOPN VSS 12f
* wire estimate, VIN pin to the sampler, 100 um at 0.1 fF/um
* Without it VIN has only the sampler's junctions, and with VIN held at exactly 0 V the
* transient stopped with a time step too small at a latch edge.
cvin VIN VSS 10f

.ends konlad_frontend
