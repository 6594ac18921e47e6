Konlad bias and preamp start-up on a VDD ramp

.param t_ramp=10u t_start=1u

* supply ramp and bench current, both from the start of the ramp
vsupply vdd 0 pwl(0 0 {t_start} 0 {t_start + t_ramp} {vdd})
ibias vdd ibias pwl(0 0 {t_start} 0 {t_start + t_ramp} 5u)
xbias vdd 0 ibias bias_n1 bias_n2 bias_n3 bias_c1 bias_c2 bias_c3 konlad_bias

* VCM tap, about 5 kOhm of string at coarse node 16
vcm_source vcm_drive 0 pwl(0 0 {t_start} 0 {t_start + t_ramp} {vrefl + 0.2})
rcm vcm_drive vcm 5k

* AZ is high from reset, driven by a logic output that follows VDD
raz vdd az 1k

* top plates on Cin and Cr, bottom plates on the DAC
vdac_source dac_drive 0 pwl(0 0 {t_start} 0 {t_start + t_ramp} {vrefl + 0.4})
rdac dac_drive dac 10k
xcin top_p dac cap_cmim w=44.7u l=44.7u
xcr top_n dac cap_cmim w=44.7u l=44.7u
ctop_p top_p 0 12f
ctop_n top_n 0 12f
* AZ switch bootstrap, as in konlad_frontend
xboot_p boot_p dac cap_cmim w=22u l=22u
xboot_n boot_n dac cap_cmim w=22u l=22u

xpreamp_1 vdd 0 top_n top_p stage1_p stage1_n vcm az bias_n1 bias_c1 cmfb_1 cmfb_1 boot_n boot_p konlad_preamp
xpreamp_2 vdd 0 stage1_p stage1_n stage2_p stage2_n vcm az bias_n2 bias_c2 cmfb_2 cmfb_2 mid2_p mid2_n konlad_preamp
xpreamp_3 vdd 0 stage2_p stage2_n stage3_p stage3_n vcm az bias_n3 bias_c3 cmfb_3 cmfb_3 mid3_p mid3_n konlad_preamp

* latch load, reset
vclk clk 0 0
xlatch vdd 0 stage3_p stage3_n vcm az clk comp konlad_latch
ccomp comp 0 5f

* interstage wire estimate
cwire_1p stage1_p 0 6f
cwire_1n stage1_n 0 6f
cwire_2p stage2_p 0 6f
cwire_2n stage2_n 0 6f
cwire_3p stage3_p 0 6f
cwire_3n stage3_n 0 6f

.options method=gear reltol=1e-4
.save v(vdd) @n.xbias.xtail_1.nsg13_lv_nmos[ids] @n.xbias.xtail_2.nsg13_lv_nmos[ids]
+ @n.xbias.xtail_3.nsg13_lv_nmos[ids] @n.xbias.xcmfb_1.nsg13_lv_nmos[ids]
+ @n.xbias.xcmfb_2.nsg13_lv_nmos[ids] @n.xbias.xcmfb_3.nsg13_lv_nmos[ids]
+ v(xpreamp_1.amp_p) v(xpreamp_1.amp_n) v(xpreamp_2.amp_p) v(xpreamp_2.amp_n)
+ v(xpreamp_3.amp_p) v(xpreamp_3.amp_n)

.control
tran 10n 51u
linearize

* bias currents, then each preamp's output common mode
let tail_1 = @n.xbias.xtail_1.nsg13_lv_nmos[ids]
let tail_2 = @n.xbias.xtail_2.nsg13_lv_nmos[ids]
let tail_3 = @n.xbias.xtail_3.nsg13_lv_nmos[ids]
let cmfb_1 = @n.xbias.xcmfb_1.nsg13_lv_nmos[ids]
let cmfb_2 = @n.xbias.xcmfb_2.nsg13_lv_nmos[ids]
let cmfb_3 = @n.xbias.xcmfb_3.nsg13_lv_nmos[ids]
let common_1 = (v(xpreamp_1.amp_p) + v(xpreamp_1.amp_n)) / 2
let common_2 = (v(xpreamp_2.amp_p) + v(xpreamp_2.amp_n)) / 2
let common_3 = (v(xpreamp_3.amp_p) + v(xpreamp_3.amp_n)) / 2
wrdata ready.txt tail_1 tail_2 tail_3 cmfb_1 cmfb_2 cmfb_3 common_1 common_2 common_3
.endc

.end
