Konlad resistor string, the 1024 DC levels at the production trim words into the held front end
.options method=gear reltol=1e-4
.include trim/words

* Supply and references
vdd vdd 0 {vdd}
vrefh_source refh_source 0 {vrefh}
rrefh refh_source vrefh 10
vrefl_source refl_source 0 {vrefl}
rrefl refl_source vrefl 10

* Segment and fine tap selection
* A DC sweep of the segment number selects each coarse segment in turn, and each point starts
* from the last one, which costs a tenth of 64 separate operating points. Odd rows run reversed,
* so their column is 15 - j, as the logic decodes it.
vsegment segment 0 0
vfine fine_index 0 0
brow row_index 0 v = floor(v(segment)/16 + 1e-3)
bodd odd 0 v = v(row_index) - 2*floor(v(row_index)/2 + 1e-3)
bplace place 0 v = v(segment) - 16*v(row_index)
bcolumn column 0 v = v(place) + v(odd)*(15 - 2*v(place))
bcol15 col15 0 v = abs(v(column) - 15) < 0.5 ? {vdd} : 0
bcol14 col14 0 v = abs(v(column) - 14) < 0.5 ? {vdd} : 0
bcol13 col13 0 v = abs(v(column) - 13) < 0.5 ? {vdd} : 0
bcol12 col12 0 v = abs(v(column) - 12) < 0.5 ? {vdd} : 0
bcol11 col11 0 v = abs(v(column) - 11) < 0.5 ? {vdd} : 0
bcol10 col10 0 v = abs(v(column) - 10) < 0.5 ? {vdd} : 0
bcol9 col9 0 v = abs(v(column) - 9) < 0.5 ? {vdd} : 0
bcol8 col8 0 v = abs(v(column) - 8) < 0.5 ? {vdd} : 0
bcol7 col7 0 v = abs(v(column) - 7) < 0.5 ? {vdd} : 0
bcol6 col6 0 v = abs(v(column) - 6) < 0.5 ? {vdd} : 0
bcol5 col5 0 v = abs(v(column) - 5) < 0.5 ? {vdd} : 0
bcol4 col4 0 v = abs(v(column) - 4) < 0.5 ? {vdd} : 0
bcol3 col3 0 v = abs(v(column) - 3) < 0.5 ? {vdd} : 0
bcol2 col2 0 v = abs(v(column) - 2) < 0.5 ? {vdd} : 0
bcol1 col1 0 v = abs(v(column) - 1) < 0.5 ? {vdd} : 0
bcol0 col0 0 v = abs(v(column) - 0) < 0.5 ? {vdd} : 0
brow3 row3 0 v = abs(v(row_index) - 3) < 0.5 ? {vdd} : 0
brow2 row2 0 v = abs(v(row_index) - 2) < 0.5 ? {vdd} : 0
brow1 row1 0 v = abs(v(row_index) - 1) < 0.5 ? {vdd} : 0
brow0 row0 0 v = abs(v(row_index) - 0) < 0.5 ? {vdd} : 0

* Fine tap
* Between two taps the selector gates move linearly from one code to the next. A jump of the
* gates leaves the selector's open branches floating, and at tt each point then needed gmin
* stepping, which cost three times the CPU of these quarter steps.
.func below(index) {floor(index + 1e-6)}
.func share(index) {index - floor(index + 1e-6)}
.func bit(code, weight) {floor(code/weight + 1e-3) - 2*floor(code/(2*weight) + 1e-3)}
bfine3 fine3 0 v = {vdd}*((1 - share(v(fine_index)))*bit(below(v(fine_index)), 8)
+ + share(v(fine_index))*bit(below(v(fine_index)) + 1, 8))
bfine2 fine2 0 v = {vdd}*((1 - share(v(fine_index)))*bit(below(v(fine_index)), 4)
+ + share(v(fine_index))*bit(below(v(fine_index)) + 1, 4))
bfine1 fine1 0 v = {vdd}*((1 - share(v(fine_index)))*bit(below(v(fine_index)), 2)
+ + share(v(fine_index))*bit(below(v(fine_index)) + 1, 2))
bfine0 fine0 0 v = {vdd}*((1 - share(v(fine_index)))*bit(below(v(fine_index)), 1)
+ + share(v(fine_index))*bit(below(v(fine_index)) + 1, 1))

* Production trim words
vgain_sel15 gain_sel15 0 {vdd * (abs(trim_gain - 15) < 0.5)}
vgain_sel14 gain_sel14 0 {vdd * (abs(trim_gain - 14) < 0.5)}
vgain_sel13 gain_sel13 0 {vdd * (abs(trim_gain - 13) < 0.5)}
vgain_sel12 gain_sel12 0 {vdd * (abs(trim_gain - 12) < 0.5)}
vgain_sel11 gain_sel11 0 {vdd * (abs(trim_gain - 11) < 0.5)}
vgain_sel10 gain_sel10 0 {vdd * (abs(trim_gain - 10) < 0.5)}
vgain_sel9 gain_sel9 0 {vdd * (abs(trim_gain - 9) < 0.5)}
vgain_sel8 gain_sel8 0 {vdd * (abs(trim_gain - 8) < 0.5)}
vgain_sel7 gain_sel7 0 {vdd * (abs(trim_gain - 7) < 0.5)}
vgain_sel6 gain_sel6 0 {vdd * (abs(trim_gain - 6) < 0.5)}
vgain_sel5 gain_sel5 0 {vdd * (abs(trim_gain - 5) < 0.5)}
vgain_sel4 gain_sel4 0 {vdd * (abs(trim_gain - 4) < 0.5)}
vgain_sel3 gain_sel3 0 {vdd * (abs(trim_gain - 3) < 0.5)}
vgain_sel2 gain_sel2 0 {vdd * (abs(trim_gain - 2) < 0.5)}
vgain_sel1 gain_sel1 0 {vdd * (abs(trim_gain - 1) < 0.5)}
vgain_sel0 gain_sel0 0 {vdd * (abs(trim_gain - 0) < 0.5)}
voffset_code3 offset_code3 0 {vdd * (floor(trim_offset/8) - 2*floor(trim_offset/16))}
voffset_code2 offset_code2 0 {vdd * (floor(trim_offset/4) - 2*floor(trim_offset/8))}
voffset_code1 offset_code1 0 {vdd * (floor(trim_offset/2) - 2*floor(trim_offset/4))}
voffset_code0 offset_code0 0 {vdd * (floor(trim_offset/1) - 2*floor(trim_offset/2))}

xstring vdd 0 vrefh vrefl
+ col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0
+ row3 row2 row1 row0 fine3 fine2 fine1 fine0
+ gain_sel15 gain_sel14 gain_sel13 gain_sel12 gain_sel11 gain_sel10 gain_sel9 gain_sel8
+ gain_sel7 gain_sel6 gain_sel5 gain_sel4 gain_sel3 gain_sel2 gain_sel1 gain_sel0
+ offset_code3 offset_code2 offset_code1 offset_code0
+ vdac va vb vcm konlad_string

* Front end holding a sample
* SAMPLE low and CONV high put VDAC on the Cin and Cg plates, as in every trial of a
* conversion, so the leakage of their switches and junctions flows out of VDAC through the
* string. VIN follows VDAC through the source's 1 kOhm, as it does at the transition that
* each level sets.
vsample sample 0 0
vconv conv 0 {vdd}
evin vin_drive 0 vdac 0 1
rin vin_drive vin 1k
xfrontend vdd 0 vin vdac vrefl va vb sample conv top_p top_n boot_p boot_n konlad_frontend

* The top plates and the bootstrap nodes see only capacitors at DC, which leaves the sweep no
* operating point. In the converter they sit on preamp gates and open AZ switches, whose
* currents cannot reach VDAC through the plates, so a plain tie to VCM stands for them.
rtop_p top_p vcm 1g
rtop_n top_n vcm 1g
rboot_p boot_p vcm 1g
rboot_n boot_n vcm 1g

* Segment sweep, fine tap 0, one segment a row
* With tap 0 selected the other taps carry no current into the front end, so every tap is read
* at once. Beside them go the coarse nodes at both ends, VA, VB and the reference sources and
* nodes, from which the string current follows.
.csparam lsb_volts={(vrefh - vrefl)/1024}

.control
save v(xstring.fine_low) v(xstring.fine_tap1) v(xstring.fine_tap2) v(xstring.fine_tap3) v(xstring.fine_tap4) v(xstring.fine_tap5) v(xstring.fine_tap6) v(xstring.fine_tap7) v(xstring.fine_tap8) v(xstring.fine_tap9) v(xstring.fine_tap10) v(xstring.fine_tap11) v(xstring.fine_tap12) v(xstring.fine_tap13) v(xstring.fine_tap14) v(xstring.fine_tap15)
save v(vrefl) v(xstring.coarse1) v(xstring.coarse2) v(xstring.coarse3) v(xstring.coarse4) v(xstring.coarse5) v(xstring.coarse6) v(xstring.coarse7) v(xstring.coarse8) v(xstring.coarse9) v(xstring.coarse10) v(xstring.coarse11) v(xstring.coarse12) v(xstring.coarse13) v(xstring.coarse14) v(xstring.coarse15) v(vcm) v(xstring.coarse17) v(xstring.coarse18) v(xstring.coarse19) v(xstring.coarse20) v(xstring.coarse21) v(xstring.coarse22) v(xstring.coarse23) v(xstring.coarse24) v(xstring.coarse25) v(xstring.coarse26) v(xstring.coarse27) v(xstring.coarse28) v(xstring.coarse29) v(xstring.coarse30) v(xstring.coarse31) v(xstring.coarse32)
save v(xstring.coarse33) v(xstring.coarse34) v(xstring.coarse35) v(xstring.coarse36) v(xstring.coarse37) v(xstring.coarse38) v(xstring.coarse39) v(xstring.coarse40) v(xstring.coarse41) v(xstring.coarse42) v(xstring.coarse43) v(xstring.coarse44) v(xstring.coarse45) v(xstring.coarse46) v(xstring.coarse47) v(xstring.coarse48) v(xstring.coarse49) v(xstring.coarse50) v(xstring.coarse51) v(xstring.coarse52) v(xstring.coarse53) v(xstring.coarse54) v(xstring.coarse55) v(xstring.coarse56) v(xstring.coarse57) v(xstring.coarse58) v(xstring.coarse59) v(xstring.coarse60) v(xstring.coarse61) v(xstring.coarse62) v(xstring.coarse63) v(xstring.coarse64)
save v(va) v(vb) v(refh_source) v(vrefh) v(refl_source) v(vrefl) v(vdd) v(vdac)
dc vsegment 0 63 1
wrdata string_taps.txt v(xstring.fine_low) v(xstring.fine_tap1) v(xstring.fine_tap2) v(xstring.fine_tap3) v(xstring.fine_tap4) v(xstring.fine_tap5) v(xstring.fine_tap6) v(xstring.fine_tap7) v(xstring.fine_tap8) v(xstring.fine_tap9) v(xstring.fine_tap10) v(xstring.fine_tap11) v(xstring.fine_tap12) v(xstring.fine_tap13) v(xstring.fine_tap14) v(xstring.fine_tap15)
wrdata string_nodes.txt v(vrefl) v(xstring.coarse1) v(xstring.coarse2) v(xstring.coarse3) v(xstring.coarse4) v(xstring.coarse5) v(xstring.coarse6) v(xstring.coarse7) v(xstring.coarse8) v(xstring.coarse9) v(xstring.coarse10) v(xstring.coarse11) v(xstring.coarse12) v(xstring.coarse13) v(xstring.coarse14) v(xstring.coarse15) v(vcm) v(xstring.coarse17) v(xstring.coarse18) v(xstring.coarse19) v(xstring.coarse20) v(xstring.coarse21) v(xstring.coarse22) v(xstring.coarse23) v(xstring.coarse24) v(xstring.coarse25) v(xstring.coarse26) v(xstring.coarse27) v(xstring.coarse28) v(xstring.coarse29) v(xstring.coarse30) v(xstring.coarse31) v(xstring.coarse32) v(xstring.coarse33) v(xstring.coarse34) v(xstring.coarse35) v(xstring.coarse36) v(xstring.coarse37) v(xstring.coarse38) v(xstring.coarse39) v(xstring.coarse40) v(xstring.coarse41) v(xstring.coarse42) v(xstring.coarse43) v(xstring.coarse44) v(xstring.coarse45) v(xstring.coarse46) v(xstring.coarse47) v(xstring.coarse48) v(xstring.coarse49) v(xstring.coarse50) v(xstring.coarse51) v(xstring.coarse52) v(xstring.coarse53) v(xstring.coarse54) v(xstring.coarse55) v(xstring.coarse56) v(xstring.coarse57) v(xstring.coarse58) v(xstring.coarse59) v(xstring.coarse60) v(xstring.coarse61) v(xstring.coarse62) v(xstring.coarse63) v(xstring.coarse64)
wrdata string_ends.txt v(va) v(vb) v(refl_source) v(vrefl) v(refh_source) v(vrefh)
let segments = length(v(va))
echo segments = $&segments

* Leakage drop at tap 0 of every segment
* With tap 0 selected, VDAC differs from its tap only by the front end's leakage through the
* selector. At ff_hot that drop is about a sixtieth of the worst drop at a mid tap (0.004 against
* 0.253 LSB). Where it stays under 0.001 LSB the loaded sweep below is left out, which bounds the
* leakage left out of the levels at about 0.06 LSB (about 0.03 LSB at tt, 0.01 LSB at ss_cold).
* The loaded sweep costs a linearity run about twice its CPU, and at ss_cold it needed gmin
* stepping at almost every point and took over ten minutes.
let leak_drop_lsb = vecmax(abs(v(vdac) - v(xstring.fine_low)))/lsb_volts
echo leak_drop_lsb = $&leak_drop_lsb

* Loaded levels, segments 0, 9, 18 and so on up to 63, in quarter steps of the fine tap
* A sweep of all 1024 codes costs 25 s of CPU or more. The leakage drop of each tap changes
* slowly along the string, and the model interpolates it between these eight segments, which
* came within 0.005 LSB of the full sweep at ff_hot on nine taps in ten.
if leak_drop_lsb > 0.001
  delete all
  save v(vdac)
  dc vfine 0 15 0.25 vsegment 0 63 9
  wrdata string_loaded.txt v(vdac)
  let loaded = length(v(vdac))
  echo loaded = $&loaded
else
  echo loaded = 0
end
.endc

.end
