* konlad_comparator: sampler, three auto-zeroed preamps and latch

.subckt konlad_comparator VDD VSS VIN VDAC VREFL VA VB VCM IBIAS SAMPLE CONV AZ CLK COMP

xfrontend VDD VSS VIN VDAC VREFL VA VB SAMPLE CONV top_p top_n boot_p boot_n konlad_frontend

* The first preamp takes TOPN on its positive input: VIN above VDAC pulls TOPP below TOPN,
* and that must come out as COMP = 1. Its AZ switch middle nodes follow the plates under
* TOPN and TOPP.
xpreamp_1 VDD VSS top_n top_p stage1_p stage1_n VCM AZ bias_n1 bias_c1 cmfb_1 cmfb_1 boot_n boot_p
+ konlad_preamp
xpreamp_2 VDD VSS stage1_p stage1_n stage2_p stage2_n VCM AZ bias_n2 bias_c2 cmfb_2 cmfb_2 mid2_p mid2_n
+ konlad_preamp
xpreamp_3 VDD VSS stage2_p stage2_n stage3_p stage3_n VCM AZ bias_n3 bias_c3 cmfb_3 cmfb_3 mid3_p mid3_n
+ konlad_preamp

xlatch VDD VSS stage3_p stage3_n VCM AZ CLK COMP konlad_latch

xbias VDD VSS IBIAS bias_n1 bias_n2 bias_n3 bias_c1 bias_c2 bias_c3 konlad_bias

* wire estimate, each interstage pair 60 um at 0.1 fF/um
cwire_1p stage1_p VSS 6f
cwire_1n stage1_n VSS 6f
cwire_2p stage2_p VSS 6f
cwire_2n stage2_n VSS 6f
cwire_3p stage3_p VSS 6f
cwire_3n stage3_n VSS 6f

.ends konlad_comparator
