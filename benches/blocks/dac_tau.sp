Konlad DAC time constant, a row-changing step onto a mid tap into the comparator
.options method=gear reltol=1e-4
.include trim/words

.include spice/konlad_comparator.sp

* A short auto-zero from power-up puts the comparator in its conversion state, where VDAC
* drives the Cin and Cg plates through the CONV switch. The latch clock stays low, because
* the latch reaches VDAC only through three preamps and its own storage caps.
.param ramp_time=100n edge=100p
.param t_az=0.3u t_conv=0.35u t_step=0.45u

* Supply, references and bench current, ramped from zero
vdd vdd 0 pwl(0 0 {ramp_time} {vdd})
vrefh_source refh_source 0 pwl(0 0 {ramp_time} {vrefh})
rrefh refh_source vrefh 10
vrefl_source refl_source 0 pwl(0 0 {ramp_time} {vrefl})
rrefl refl_source vrefl 10

* Code 8, then code 1016 from t_step
* Only the row changes, row 0 to row 3, and VDAC moves by about 0.78 V onto fine tap 8,
* where the Thevenin resistance peaks. VIN sits at the first level, so CONV adds no kick.
vcol15 col15 0 0
vcol14 col14 0 0
vcol13 col13 0 0
vcol12 col12 0 0
vcol11 col11 0 0
vcol10 col10 0 0
vcol9 col9 0 0
vcol8 col8 0 0
vcol7 col7 0 0
vcol6 col6 0 0
vcol5 col5 0 0
vcol4 col4 0 0
vcol3 col3 0 0
vcol2 col2 0 0
vcol1 col1 0 0
vcol0 col0 0 pwl(0 0 {ramp_time} {vdd})
vrow3 row3 0 pwl(0 0 {t_step} 0 {t_step + edge} {vdd})
vrow2 row2 0 0
vrow1 row1 0 0
vrow0 row0 0 pwl(0 0 {ramp_time} {vdd} {t_step} {vdd} {t_step + edge} 0)
vfine3 fine3 0 pwl(0 0 {ramp_time} {vdd})
vfine2 fine2 0 0
vfine1 fine1 0 0
vfine0 fine0 0 0

* Production trim words
vgain_sel15 gain_sel15 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 15) < 0.5)})
vgain_sel14 gain_sel14 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 14) < 0.5)})
vgain_sel13 gain_sel13 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 13) < 0.5)})
vgain_sel12 gain_sel12 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 12) < 0.5)})
vgain_sel11 gain_sel11 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 11) < 0.5)})
vgain_sel10 gain_sel10 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 10) < 0.5)})
vgain_sel9 gain_sel9 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 9) < 0.5)})
vgain_sel8 gain_sel8 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 8) < 0.5)})
vgain_sel7 gain_sel7 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 7) < 0.5)})
vgain_sel6 gain_sel6 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 6) < 0.5)})
vgain_sel5 gain_sel5 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 5) < 0.5)})
vgain_sel4 gain_sel4 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 4) < 0.5)})
vgain_sel3 gain_sel3 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 3) < 0.5)})
vgain_sel2 gain_sel2 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 2) < 0.5)})
vgain_sel1 gain_sel1 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 1) < 0.5)})
vgain_sel0 gain_sel0 0 pwl(0 0 {ramp_time} {vdd * (abs(trim_gain - 0) < 0.5)})
voffset_code3 offset_code3 0 pwl(0 0 {ramp_time} {vdd * (floor(trim_offset/8) - 2*floor(trim_offset/16))})
voffset_code2 offset_code2 0 pwl(0 0 {ramp_time} {vdd * (floor(trim_offset/4) - 2*floor(trim_offset/8))})
voffset_code1 offset_code1 0 pwl(0 0 {ramp_time} {vdd * (floor(trim_offset/2) - 2*floor(trim_offset/4))})
voffset_code0 offset_code0 0 pwl(0 0 {ramp_time} {vdd * (floor(trim_offset/1) - 2*floor(trim_offset/2))})

xstring vdd 0 vrefh vrefl
+ col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0
+ row3 row2 row1 row0 fine3 fine2 fine1 fine0
+ gain_sel15 gain_sel14 gain_sel13 gain_sel12 gain_sel11 gain_sel10 gain_sel9 gain_sel8
+ gain_sel7 gain_sel6 gain_sel5 gain_sel4 gain_sel3 gain_sel2 gain_sel1 gain_sel0
+ offset_code3 offset_code2 offset_code1 offset_code0
+ vdac va vb vcm konlad_string

* Comparator
vin_source vin_drive 0 pwl(0 0 {ramp_time} {vrefl + 8*(vrefh - vrefl)/1024})
rin vin_drive vin 1k
ibias vdd ibias pwl(0 0 {ramp_time} 5u)
vclk clk_drive 0 0
rclk clk_drive clk 100
vaz az 0 pwl(0 0 {ramp_time} {vdd} {t_az} {vdd} {t_az + edge} 0)
vsample sample 0 pwl(0 0 {ramp_time} {vdd} {t_conv} {vdd} {t_conv + edge} 0)
vconv conv 0 pwl(0 0 {t_conv} 0 {t_conv + edge} {vdd})
xcomparator vdd 0 vin vdac vrefl va vb vcm ibias sample conv az clk comp konlad_comparator
ccomp comp 0 5f

.save v(vdac)

.control
tran 1n 1u 0 2n uic
let t_step = 0.45u
let t_before = t_step - 5n
let t_settled = t_step + 540n
meas tran dac_from find v(vdac) at=$&t_before
meas tran dac_to find v(vdac) at=$&t_settled
let dac_edge = dac_from + (1 - 1/exp(1))*(dac_to - dac_from)
meas tran dac_cross when v(vdac)=$&dac_edge rise=1 from=$&t_step
let dac_tau_ns = 1e9*(dac_cross - t_step)
let dac_step_v = dac_to - dac_from
print dac_tau_ns dac_step_v
.endc

.end
