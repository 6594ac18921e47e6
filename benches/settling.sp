Konlad string settling into the comparator, row-changing steps after auto-zero
.options method=gear reltol=1e-4

.include spice/konlad_comparator.sp

* Timing as in a conversion: the logic moves the DAC on falling clock edges and the latch fires
* half a period later. Cycles 1 and 2 auto-zero the comparator, CONV rises at the start of
* cycle 3, and each following falling edge steps the DAC.
.param period={1/650k} edge=100p ramp_time=100n
.param t_az={2.5*period} t_conv={3*period}
.param t1={3*period} t2={4*period} t3={5*period} t4={6*period}

* Supply, references and bench current, ramped from zero
* Starting from zero on purpose avoids an operating point of the latch and CMFB loops, which
* converges only by ngspice's transient fallback.
vdd vdd 0 pwl(0 0 {ramp_time} {vdd})
vrefh_source refh_source 0 pwl(0 0 {ramp_time} {vrefh})
rrefh refh_source vrefh 10
vrefl_source refl_source 0 pwl(0 0 {ramp_time} {vrefl})
rrefl refl_source vrefl 10

* Codes 0, 1016, 488, 8 and 536, the last four from t1 to t4
* Every step changes ROW and moves VDAC by 0.4 V or more, and each lands on fine tap 8,
* where the Thevenin resistance peaks.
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
vcol1 col1 0 pwl(0 0 {t2} 0 {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} 0 {t4} 0 {t4 + edge} {vdd})
vcol0 col0 0 pwl(0 0 {ramp_time} {vdd} {t2} {vdd} {t2 + edge} 0 {t3} 0 {t3 + edge} {vdd} {t4} {vdd} {t4 + edge} 0)
vrow3 row3 0 pwl(0 0 {t1} 0 {t1 + edge} {vdd} {t2} {vdd} {t2 + edge} 0)
vrow2 row2 0 pwl(0 0 {t4} 0 {t4 + edge} {vdd})
vrow1 row1 0 pwl(0 0 {t2} 0 {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} 0)
vrow0 row0 0 pwl(0 0 {ramp_time} {vdd} {t1} {vdd} {t1 + edge} 0 {t3} 0 {t3 + edge} {vdd} {t4} {vdd} {t4 + edge} 0)
vfine3 fine3 0 pwl(0 0 {t1} 0 {t1 + edge} {vdd})
vfine2 fine2 0 0
vfine1 fine1 0 0
vfine0 fine0 0 0

* Nominal trim words, gain 8 and offset 8
vgain_sel15 gain_sel15 0 0
vgain_sel14 gain_sel14 0 0
vgain_sel13 gain_sel13 0 0
vgain_sel12 gain_sel12 0 0
vgain_sel11 gain_sel11 0 0
vgain_sel10 gain_sel10 0 0
vgain_sel9 gain_sel9 0 0
vgain_sel8 gain_sel8 0 pwl(0 0 {ramp_time} {vdd})
vgain_sel7 gain_sel7 0 0
vgain_sel6 gain_sel6 0 0
vgain_sel5 gain_sel5 0 0
vgain_sel4 gain_sel4 0 0
vgain_sel3 gain_sel3 0 0
vgain_sel2 gain_sel2 0 0
vgain_sel1 gain_sel1 0 0
vgain_sel0 gain_sel0 0 0
voffset_code3 offset_code3 0 pwl(0 0 {ramp_time} {vdd})
voffset_code2 offset_code2 0 0
voffset_code1 offset_code1 0 0
voffset_code0 offset_code0 0 0

xstring vdd 0 vrefh vrefl
+ col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0
+ row3 row2 row1 row0 fine3 fine2 fine1 fine0
+ gain_sel15 gain_sel14 gain_sel13 gain_sel12 gain_sel11 gain_sel10 gain_sel9 gain_sel8
+ gain_sel7 gain_sel6 gain_sel5 gain_sel4 gain_sel3 gain_sel2 gain_sel1 gain_sel0
+ offset_code3 offset_code2 offset_code1 offset_code0
+ vdac va vb vcm konlad_string

* Comparator after an auto-zero phase, as in cycles 1 and 2 of a conversion
vin_source vin_drive 0 pwl(0 0 {ramp_time} 0.6)
rin vin_drive vin 1k
ibias vdd ibias pwl(0 0 {ramp_time} 5u)
vclk clk_drive 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2 - edge} {period})
rclk clk_drive clk 100
vaz az 0 pwl(0 0 {ramp_time} {vdd} {t_az} {vdd} {t_az + edge} 0)
vsample sample 0 pwl(0 0 {ramp_time} {vdd} {t_conv} {vdd} {t_conv + edge} 0)
vconv conv 0 pwl(0 0 {t_conv} 0 {t_conv + edge} {vdd})
xcomparator vdd 0 vin vdac vrefl va vb vcm ibias sample conv az clk comp konlad_comparator
ccomp comp 0 5f

.save v(vdac)

.control
* seven clock periods
tran 1n 10.77u 0 2n uic
wrdata vdac_settling.txt v(vdac)
.endc

.end
