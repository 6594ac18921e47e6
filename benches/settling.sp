Konlad string settling into the frontend load, row-changing steps onto fine tap 8
.options method=gear reltol=1e-4

.param edge=100p

* Supply and references
vdd vdd 0 {vdd}
vrefh_source refh_source 0 {vrefh}
rrefh refh_source vrefh 10
vrefl_source refl_source 0 {vrefl}
rrefl refl_source vrefl 10

* Codes 0, 1016, 488, 8 and 536, changing at 1, 3, 5 and 7 us
* Every step changes ROW and moves VDAC by 0.4 V or more, and the last four land on fine tap 8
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
vcol1 col1 0 PWL(0 0 3u 0 {3u + edge} {vdd} 5u {vdd} {5u + edge} 0 7u 0 {7u + edge} {vdd})
vcol0 col0 0 PWL(0 {vdd} 3u {vdd} {3u + edge} 0 5u 0 {5u + edge} {vdd} 7u {vdd} {7u + edge} 0)
vrow3 row3 0 PWL(0 0 1u 0 {1u + edge} {vdd} 3u {vdd} {3u + edge} 0)
vrow2 row2 0 PWL(0 0 7u 0 {7u + edge} {vdd})
vrow1 row1 0 PWL(0 0 3u 0 {3u + edge} {vdd} 5u {vdd} {5u + edge} 0)
vrow0 row0 0 PWL(0 {vdd} 1u {vdd} {1u + edge} 0 5u 0 {5u + edge} {vdd} 7u {vdd} {7u + edge} 0)
vfine3 fine3 0 PWL(0 0 1u 0 {1u + edge} {vdd})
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

* Frontend in conversion: Cin and Cg on VDAC, Cr on VB
vin_source vin_drive 0 0.6
rin vin_drive vin 1k
vsample sample 0 0
vconv conv 0 {vdd}
xfrontend vdd 0 vin vdac vrefl va vb sample conv topp topn konlad_frontend

* First preamp input: the 4/0.3 um PMOS pair gates and the open AZ switches to VCM
cpair_p topp 0 10f
cpair_n topn 0 10f
xaz_p topp 0 vcm 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xaz_n topn 0 vcm 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.save v(vdac)

.control
tran 1n 9u 0 2n
wrdata vdac_settling.txt v(vdac)
.endc

.end
