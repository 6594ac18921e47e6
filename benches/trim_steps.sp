Konlad trim steps, VB - VA for each offset word and the string span for each gain word
.options method=gear reltol=1e-4

* Supply and references
vdd vdd 0 {vdd}
vrefh_source refh_source 0 {vrefh}
rrefh refh_source vrefh 10
vrefl_source refl_source 0 {vrefl}
rrefl refl_source vrefl 10

* Segment 0, fine tap 0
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
vcol0 col0 0 {vdd}
vrow3 row3 0 0
vrow2 row2 0 0
vrow1 row1 0 0
vrow0 row0 0 {vdd}
vfine3 fine3 0 0
vfine2 fine2 0 0
vfine1 fine1 0 0
vfine0 fine0 0 0

* Both words follow one swept source, so point n has offset word n and gain word n
vword word 0 0
bgain_sel15 gain_sel15 0 v = abs(v(word) - 15) < 0.5 ? {vdd} : 0
bgain_sel14 gain_sel14 0 v = abs(v(word) - 14) < 0.5 ? {vdd} : 0
bgain_sel13 gain_sel13 0 v = abs(v(word) - 13) < 0.5 ? {vdd} : 0
bgain_sel12 gain_sel12 0 v = abs(v(word) - 12) < 0.5 ? {vdd} : 0
bgain_sel11 gain_sel11 0 v = abs(v(word) - 11) < 0.5 ? {vdd} : 0
bgain_sel10 gain_sel10 0 v = abs(v(word) - 10) < 0.5 ? {vdd} : 0
bgain_sel9 gain_sel9 0 v = abs(v(word) - 9) < 0.5 ? {vdd} : 0
bgain_sel8 gain_sel8 0 v = abs(v(word) - 8) < 0.5 ? {vdd} : 0
bgain_sel7 gain_sel7 0 v = abs(v(word) - 7) < 0.5 ? {vdd} : 0
bgain_sel6 gain_sel6 0 v = abs(v(word) - 6) < 0.5 ? {vdd} : 0
bgain_sel5 gain_sel5 0 v = abs(v(word) - 5) < 0.5 ? {vdd} : 0
bgain_sel4 gain_sel4 0 v = abs(v(word) - 4) < 0.5 ? {vdd} : 0
bgain_sel3 gain_sel3 0 v = abs(v(word) - 3) < 0.5 ? {vdd} : 0
bgain_sel2 gain_sel2 0 v = abs(v(word) - 2) < 0.5 ? {vdd} : 0
bgain_sel1 gain_sel1 0 v = abs(v(word) - 1) < 0.5 ? {vdd} : 0
bgain_sel0 gain_sel0 0 v = abs(v(word) - 0) < 0.5 ? {vdd} : 0
boffset_code3 offset_code3 0 v = floor(v(word)/8 + 1e-3) - 2*floor(v(word)/16 + 1e-3) > 0.5 ? {vdd} : 0
boffset_code2 offset_code2 0 v = floor(v(word)/4 + 1e-3) - 2*floor(v(word)/8 + 1e-3) > 0.5 ? {vdd} : 0
boffset_code1 offset_code1 0 v = floor(v(word)/2 + 1e-3) - 2*floor(v(word)/4 + 1e-3) > 0.5 ? {vdd} : 0
boffset_code0 offset_code0 0 v = floor(v(word)/1 + 1e-3) - 2*floor(v(word)/2 + 1e-3) > 0.5 ? {vdd} : 0

xstring vdd 0 vrefh vrefl
+ col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0
+ row3 row2 row1 row0 fine3 fine2 fine1 fine0
+ gain_sel15 gain_sel14 gain_sel13 gain_sel12 gain_sel11 gain_sel10 gain_sel9 gain_sel8
+ gain_sel7 gain_sel6 gain_sel5 gain_sel4 gain_sel3 gain_sel2 gain_sel1 gain_sel0
+ offset_code3 offset_code2 offset_code1 offset_code0
+ vdac va vb vcm konlad_string

* Steps in LSB of each word's own span
* A gain word moves the top transition by 1024 times the relative change of the span, and an
* offset word moves every transition by the change of VB - VA. The Cg expansion is the same
* at every word and is left out.
.control
save v(va) v(vb) v(vrefl) v(xstring.coarse64)
dc vword 0 15 1
let span = v(xstring.coarse64) - v(vrefl)
let lsb = span/1024
let offset = (v(vb) - v(va))/lsb
let gain = 1024*(span[8] - span)/span[8]
let offset_steps = offset[1,15] - offset[0,14]
let gain_steps = gain[1,15] - gain[0,14]
wrdata trim_steps.txt offset gain
let offset_step_min_lsb = vecmin(offset_steps)
let offset_step_max_lsb = vecmax(offset_steps)
let gain_step_min_lsb = vecmin(gain_steps)
let gain_step_max_lsb = vecmax(gain_steps)
let offset_range_lsb = offset[15] - offset[0]
let gain_range_lsb = gain[15] - gain[0]
print offset_step_min_lsb offset_step_max_lsb gain_step_min_lsb gain_step_max_lsb offset_range_lsb gain_range_lsb
.endc

.end
