Konlad DAC step from the clock through the logic's bridges, a row-changing step onto a mid tap into the comparator
.options method=gear reltol=1e-4
.include trim/words
.include spice/konlad_bridges.sp

.include spice/konlad_comparator.sp

* A short auto-zero from power-up puts the comparator in its conversion state, where VDAC
* drives the Cin and Cg plates through the CONV switch. The clock falls once, at t_edge, which
* steps the code, and rises again only after the run, so the latch fires no kick into the tail.
.param ramp_time=100n edge=100p period={1/650k}
.param t_az=0.3u t_conv=0.35u t_edge=0.45u

* Supply, references and bench current, ramped from zero
vdd vdd 0 pwl(0 0 {ramp_time} {vdd})
vrefh_source refh_source 0 pwl(0 0 {ramp_time} {vrefh})
rrefh refh_source vrefh 10
vrefl_source refl_source 0 pwl(0 0 {ramp_time} {vrefl})
rrefl refl_source vrefl 10

* Clock, with the converter's source edges and resistance
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n {t_edge - 1n} {period})
rclk clk_source clk 100

* Code 8, then code 1016 from the falling edge
* Only the row changes, row 0 to row 3, and VDAC moves by about 0.78 V onto fine tap 8,
* where the Thevenin resistance peaks. VIN sits at the first level, so CONV adds no kick.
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
vnext_col1 next_col1 0 0
vnext_col0 next_col0 0 {vdd}
vnext_row3 next_row3 0 {vdd}
vnext_row2 next_row2 0 0
vnext_row1 next_row1 0 0
vnext_row0 next_row0 0 0
vnext_fine3 next_fine3 0 {vdd}
vnext_fine2 next_fine2 0 0
vnext_fine1 next_fine1 0 0
vnext_fine0 next_fine0 0 0

* Logic stand-in
* Each decode line is a falling-edge register that holds code 8 from power-up and takes the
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
afine3 d_next_fine3 ~d_clk null null d_fine3 null konlad_register_set
afine2 d_next_fine2 ~d_clk null null d_fine2 null konlad_register
afine1 d_next_fine1 ~d_clk null null d_fine1 null konlad_register
afine0 d_next_fine0 ~d_clk null null d_fine0 null konlad_register
aout [ d_col15 d_col14 d_col13 d_col12 d_col11 d_col10 d_col9 d_col8 d_col7 d_col6 d_col5 d_col4
+ d_col3 d_col2 d_col1 d_col0 d_row3 d_row2 d_row1 d_row0 d_fine3 d_fine2 d_fine1 d_fine0 ]
+ [ col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0 row3 row2
+ row1 row0 fine3 fine2 fine1 fine0 ] konlad_logic_out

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
vaz az 0 pwl(0 0 {ramp_time} {vdd} {t_az} {vdd} {t_az + edge} 0)
vsample sample 0 pwl(0 0 {ramp_time} {vdd} {t_conv} {vdd} {t_conv + edge} 0)
vconv conv 0 pwl(0 0 {t_conv} 0 {t_conv + edge} {vdd})
xcomparator vdd 0 vin vdac vrefl va vb vcm ibias sample conv az clk comp konlad_comparator
ccomp comp 0 5f

.save v(vdac) v(clk) v(vdd) v(xstring.row3_b)

* Control delay and the settling waveform
* Both count from where CLK crosses VDD/2, which is where the logic's input bridge sees the edge.
* The switch moves where the gate of the row 3 PMOS, the switch that turns on, crosses VDD/2.
* The waveform goes out on a 1 ns grid for the tail fit.
.control
* The bridges would set trtol to 1 for the whole circuit, which nearly doubles the CPU time of
* this run. With 7, ngspice's default, tau moved by under 0.1% and the delay by 1.3% at tt.
set xtrtol=7
tran 1n 1.15u 0 2n uic
meas tran supply find v(vdd) at=0.4u
let threshold = supply/2
meas tran clock_edge when v(clk)=$&threshold fall=1
meas tran switch_edge when v(xstring.row3_b)=$&threshold fall=1
let control_delay_ns = 1e9*(switch_edge - clock_edge)
let clock_edge_ns = 1e9*clock_edge
echo control_delay_ns = $&control_delay_ns
echo clock_edge_ns = $&clock_edge_ns
linearize v(vdac)
wrdata dac_step.txt v(vdac)
.endc

.end
