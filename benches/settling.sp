Konlad string settling into the comparator, row-changing steps after auto-zero
.options method=gear reltol=1e-4
.include spice/konlad_bridges.sp

.include spice/konlad_comparator.sp

* Timing as in a conversion: the logic moves the DAC on falling clock edges and the latch fires
* half a period later. Cycles 1 and 2 auto-zero the comparator, CONV rises at the falling edge
* that starts cycle 3, and that edge and the next three step the DAC.
.param period={1/650k} edge=100p ramp_time=100n
.param t_az={2*period} t_conv={2.5*period}
.param n1={2*period} n2={3*period} n3={4*period} n4={5*period}

* Supply, references and bench current, ramped from zero
* Starting from zero on purpose avoids an operating point of the latch and CMFB loops, which
* converges only by ngspice's transient fallback.
vdd vdd 0 pwl(0 0 {ramp_time} {vdd})
vrefh_source refh_source 0 pwl(0 0 {ramp_time} {vrefh})
rrefh refh_source vrefh 10
vrefl_source refl_source 0 pwl(0 0 {ramp_time} {vrefl})
rrefl refl_source vrefl 10

* Clock as in the converter decks
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n {period/2 - 1n} {period})
rclk clk_source clk 100

* Codes 0, 1016, 488, 8 and 536, each next code set at the rising edge before its step
* Every step changes ROW and moves VDAC by 0.4 V or more, and each lands on fine tap 8,
* where the Thevenin resistance peaks.
vnext_col15 next_col15 0 0
vnext_col14 next_col14 0 0
vnext_col13 next_col13 0 0
vnext_col12 next_col12 0 0
vnext_col11 next_col11 0 0
vnext_col10 next_col10 0 0
vnext_col9 next_col9 0 0
vnext_col8 next_col8 0 0
vnext_col7 next_col7 0 0
vnext_col6 next_col6 0 0
vnext_col5 next_col5 0 0
vnext_col4 next_col4 0 0
vnext_col3 next_col3 0 0
vnext_col2 next_col2 0 0
vnext_col1 next_col1 0 pwl(0 0 {n2} 0 {n2 + edge} {vdd} {n3} {vdd} {n3 + edge} 0 {n4} 0 {n4 + edge} {vdd})
vnext_col0 next_col0 0 pwl(0 {vdd} {n2} {vdd} {n2 + edge} 0 {n3} 0 {n3 + edge} {vdd} {n4} {vdd} {n4 + edge} 0)
vnext_row3 next_row3 0 pwl(0 0 {n1} 0 {n1 + edge} {vdd} {n2} {vdd} {n2 + edge} 0)
vnext_row2 next_row2 0 pwl(0 0 {n4} 0 {n4 + edge} {vdd})
vnext_row1 next_row1 0 pwl(0 0 {n2} 0 {n2 + edge} {vdd} {n3} {vdd} {n3 + edge} 0)
vnext_row0 next_row0 0 pwl(0 {vdd} {n1} {vdd} {n1 + edge} 0 {n3} 0 {n3 + edge} {vdd} {n4} {vdd} {n4 + edge} 0)
vnext_fine3 next_fine3 0 pwl(0 0 {n1} 0 {n1 + edge} {vdd})
vnext_fine2 next_fine2 0 0
vnext_fine1 next_fine1 0 0
vnext_fine0 next_fine0 0 0

* Logic stand-in
* Each decode line is a falling-edge register that holds code 0 from power-up and takes the
* next code from the sources above. Its delay stands for the logic's output delay, which the
* converter's d_cosim model sets to logic_delay. The bridges are the converter's own.
.model konlad_register d_dff clk_delay={logic_delay} rise_delay=1p fall_delay=1p ic=0
.model konlad_register_set d_dff clk_delay={logic_delay} rise_delay=1p fall_delay=1p ic=1
ain [clk next_col15 next_col14 next_col13 next_col12 next_col11 next_col10 next_col9 next_col8
+ next_col7 next_col6 next_col5 next_col4 next_col3 next_col2 next_col1 next_col0 next_row3
+ next_row2 next_row1 next_row0 next_fine3 next_fine2 next_fine1 next_fine0]
+ [d_clk d_next_col15 d_next_col14 d_next_col13 d_next_col12 d_next_col11 d_next_col10 d_next_col9
+ d_next_col8 d_next_col7 d_next_col6 d_next_col5 d_next_col4 d_next_col3 d_next_col2 d_next_col1
+ d_next_col0 d_next_row3 d_next_row2 d_next_row1 d_next_row0 d_next_fine3 d_next_fine2 d_next_fine1
+ d_next_fine0] konlad_logic_in
acol15 d_next_col15 ~d_clk null null d_col15 null konlad_register
acol14 d_next_col14 ~d_clk null null d_col14 null konlad_register
acol13 d_next_col13 ~d_clk null null d_col13 null konlad_register
acol12 d_next_col12 ~d_clk null null d_col12 null konlad_register
acol11 d_next_col11 ~d_clk null null d_col11 null konlad_register
acol10 d_next_col10 ~d_clk null null d_col10 null konlad_register
acol9 d_next_col9 ~d_clk null null d_col9 null konlad_register
acol8 d_next_col8 ~d_clk null null d_col8 null konlad_register
acol7 d_next_col7 ~d_clk null null d_col7 null konlad_register
acol6 d_next_col6 ~d_clk null null d_col6 null konlad_register
acol5 d_next_col5 ~d_clk null null d_col5 null konlad_register
acol4 d_next_col4 ~d_clk null null d_col4 null konlad_register
acol3 d_next_col3 ~d_clk null null d_col3 null konlad_register
acol2 d_next_col2 ~d_clk null null d_col2 null konlad_register
acol1 d_next_col1 ~d_clk null null d_col1 null konlad_register
acol0 d_next_col0 ~d_clk null null d_col0 null konlad_register_set
arow3 d_next_row3 ~d_clk null null d_row3 null konlad_register
arow2 d_next_row2 ~d_clk null null d_row2 null konlad_register
arow1 d_next_row1 ~d_clk null null d_row1 null konlad_register
arow0 d_next_row0 ~d_clk null null d_row0 null konlad_register_set
afine3 d_next_fine3 ~d_clk null null d_fine3 null konlad_register
afine2 d_next_fine2 ~d_clk null null d_fine2 null konlad_register
afine1 d_next_fine1 ~d_clk null null d_fine1 null konlad_register
afine0 d_next_fine0 ~d_clk null null d_fine0 null konlad_register
aout [ d_col15 d_col14 d_col13 d_col12 d_col11 d_col10 d_col9 d_col8 d_col7 d_col6 d_col5 d_col4
+ d_col3 d_col2 d_col1 d_col0 d_row3 d_row2 d_row1 d_row0 d_fine3 d_fine2 d_fine1 d_fine0 ]
+ [ col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0 row3 row2
+ row1 row0 fine3 fine2 fine1 fine0 ] konlad_logic_out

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
vaz az 0 pwl(0 0 {ramp_time} {vdd} {t_az} {vdd} {t_az + edge} 0)
vsample sample 0 pwl(0 0 {ramp_time} {vdd} {t_conv} {vdd} {t_conv + edge} 0)
vconv conv 0 pwl(0 0 {t_conv} 0 {t_conv + edge} {vdd})
xcomparator vdd 0 vin vdac vrefl va vb vcm ibias sample conv az clk comp konlad_comparator
ccomp comp 0 5f

.save v(vdac)

* The settling figure counts each step from where CLK crosses VDD/2, 0.5 ns after the source
* edge starts, at 2.5, 3.5, 4.5 and 5.5 periods.
.control
* six and a half clock periods
tran 1n 10u 0 2n uic
wrdata vdac_settling.txt v(vdac)
.endc

.end
