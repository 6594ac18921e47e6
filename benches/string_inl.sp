Konlad resistor string, the 65 coarse nodes at one operating point
.options method=gear reltol=1e-4

* Supply and references
vdd vdd 0 {vdd}
vrefh_source refh_source 0 {vrefh}
rrefh refh_source vrefh 10
vrefl_source refl_source 0 {vrefl}
rrefl refl_source vrefl 10

* Segment 0 and fine tap 0 selected
* The fine string in parallel with one coarse unit moves the other nodes by under 0.01 LSB, so
* one operating point serves the endpoint INL of every coarse node.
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

* Nominal trim words, gain 8 and offset 8
vgain_sel15 gain_sel15 0 0
vgain_sel14 gain_sel14 0 0
vgain_sel13 gain_sel13 0 0
vgain_sel12 gain_sel12 0 0
vgain_sel11 gain_sel11 0 0
vgain_sel10 gain_sel10 0 0
vgain_sel9 gain_sel9 0 0
vgain_sel8 gain_sel8 0 {vdd}
vgain_sel7 gain_sel7 0 0
vgain_sel6 gain_sel6 0 0
vgain_sel5 gain_sel5 0 0
vgain_sel4 gain_sel4 0 0
vgain_sel3 gain_sel3 0 0
vgain_sel2 gain_sel2 0 0
vgain_sel1 gain_sel1 0 0
vgain_sel0 gain_sel0 0 0
voffset_code3 offset_code3 0 {vdd}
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

.control
op
let level = v(vrefl)
echo $&level > coarse_nodes.txt
let level = v(xstring.coarse1)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse2)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse3)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse4)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse5)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse6)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse7)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse8)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse9)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse10)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse11)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse12)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse13)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse14)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse15)
echo $&level >> coarse_nodes.txt
let level = v(vcm)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse17)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse18)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse19)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse20)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse21)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse22)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse23)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse24)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse25)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse26)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse27)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse28)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse29)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse30)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse31)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse32)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse33)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse34)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse35)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse36)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse37)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse38)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse39)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse40)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse41)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse42)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse43)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse44)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse45)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse46)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse47)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse48)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse49)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse50)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse51)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse52)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse53)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse54)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse55)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse56)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse57)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse58)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse59)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse60)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse61)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse62)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse63)
echo $&level >> coarse_nodes.txt
let level = v(xstring.coarse64)
echo $&level >> coarse_nodes.txt
.endc

.end
