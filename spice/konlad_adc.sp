* Konlad top level: string DAC, comparator chain and SAR logic
* Included by the whole-converter decks after spice/konlad_bridges.sp; the leaf cells come from signoff's netlist.
* CLK, RST_N, STCONV and the trim words are logic nodes, driven by the testbench as logic, so
* that the SAR registers see exact edge times. The latch's clock buffer takes the same pin CLK as
* an analog waveform, CLK_ANALOG, which the testbench drives with the output bridges' 100 ps
* edges; 1 kOhm stands for the buffer. From an output bridge inside, whose edge is no breakpoint
* and starts at the first time step after the clock event, runs stopped on their time step at
* rising clock edges (design notes).

.subckt konlad_adc VDD VSS VIN VREFH VREFL IBIAS CLK CLK_ANALOG RST_N STCONV
+ TRIM_OFFSET3 TRIM_OFFSET2 TRIM_OFFSET1 TRIM_OFFSET0 TRIM_GAIN3 TRIM_GAIN2 TRIM_GAIN1 TRIM_GAIN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC

xstring VDD VSS VREFH VREFL
+ COL15 COL14 COL13 COL12 COL11 COL10 COL9 COL8 COL7 COL6 COL5 COL4 COL3 COL2 COL1 COL0 ROW3 ROW2
+ ROW1 ROW0 FINE3 FINE2 FINE1 FINE0 GAIN_SEL15 GAIN_SEL14 GAIN_SEL13 GAIN_SEL12 GAIN_SEL11
+ GAIN_SEL10 GAIN_SEL9 GAIN_SEL8 GAIN_SEL7 GAIN_SEL6 GAIN_SEL5 GAIN_SEL4 GAIN_SEL3 GAIN_SEL2
+ GAIN_SEL1 GAIN_SEL0 OFFSET_CODE3 OFFSET_CODE2 OFFSET_CODE1 OFFSET_CODE0 VDAC VA VB VCM
+ konlad_string

xcomparator VDD VSS VIN VDAC VREFL VA VB VCM IBIAS SAMPLE CONV AZ LATCH_CLK COMP konlad_comparator
rlatch_clock CLK_ANALOG LATCH_CLK 1k

* Logic by d_cosim: one input and one output vector, most significant bit first
ain [COMP] [d_comp] konlad_logic_in
asar [CLK RST_N STCONV d_comp TRIM_OFFSET3 TRIM_OFFSET2 TRIM_OFFSET1 TRIM_OFFSET0 TRIM_GAIN3 TRIM_GAIN2 TRIM_GAIN1 TRIM_GAIN0]
+ [ d_az d_sample d_conv d_col15 d_col14 d_col13 d_col12 d_col11 d_col10 d_col9 d_col8 d_col7 d_col6
+ d_col5 d_col4 d_col3 d_col2 d_col1 d_col0 d_row3 d_row2 d_row1 d_row0 d_fine3 d_fine2 d_fine1
+ d_fine0 d_gain_sel15 d_gain_sel14 d_gain_sel13 d_gain_sel12 d_gain_sel11 d_gain_sel10 d_gain_sel9
+ d_gain_sel8 d_gain_sel7 d_gain_sel6 d_gain_sel5 d_gain_sel4 d_gain_sel3 d_gain_sel2 d_gain_sel1
+ d_gain_sel0 d_offset_code3 d_offset_code2 d_offset_code1 d_offset_code0 d_dout9 d_dout8 d_dout7
+ d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_eoc ] konlad_sar
aout [d_az d_sample d_conv d_col15 d_col14 d_col13 d_col12 d_col11 d_col10 d_col9 d_col8 d_col7 d_col6 d_col5 d_col4 d_col3 d_col2 d_col1 d_col0 d_row3
+ d_row2 d_row1 d_row0 d_fine3 d_fine2 d_fine1 d_fine0 d_gain_sel15 d_gain_sel14 d_gain_sel13
+ d_gain_sel12 d_gain_sel11 d_gain_sel10 d_gain_sel9 d_gain_sel8 d_gain_sel7 d_gain_sel6 d_gain_sel5
+ d_gain_sel4 d_gain_sel3 d_gain_sel2 d_gain_sel1 d_gain_sel0 d_offset_code3 d_offset_code2
+ d_offset_code1 d_offset_code0 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2
+ d_dout1 d_dout0 d_eoc ]
+ [ AZ SAMPLE CONV COL15 COL14 COL13 COL12 COL11 COL10 COL9 COL8 COL7 COL6 COL5 COL4 COL3 COL2 COL1
+ COL0 ROW3 ROW2 ROW1 ROW0 FINE3 FINE2 FINE1 FINE0 GAIN_SEL15 GAIN_SEL14 GAIN_SEL13 GAIN_SEL12
+ GAIN_SEL11 GAIN_SEL10 GAIN_SEL9 GAIN_SEL8 GAIN_SEL7 GAIN_SEL6 GAIN_SEL5 GAIN_SEL4 GAIN_SEL3
+ GAIN_SEL2 GAIN_SEL1 GAIN_SEL0 OFFSET_CODE3 OFFSET_CODE2 OFFSET_CODE1 OFFSET_CODE0 DOUT9 DOUT8
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC ] konlad_logic_out

* ngspice folds the case of this path, so each run folder holds its own copy of the logic
.model konlad_sar d_cosim simulation="ivlng" sim_args=["konlad_sar.vvp"] delay={logic_delay}
.ends konlad_adc
