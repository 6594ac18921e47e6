Konlad resistor string, DC levels over the 64 coarse segments
.options method=gear reltol=1e-4

* Supply and references
vdd vdd 0 {vdd}
vrefh_source refh_source 0 {vrefh}
rrefh refh_source vrefh 10
vrefl_source refl_source 0 {vrefl}
rrefl refl_source vrefl 10

* Segment s is selected from s to s + 1 us
* Column p serves segments p and 32 + p in even rows and 31 - p and 63 - p in odd rows
vcol0_even col0 col0_odd PULSE({vdd} 0 1u 100p 100p {31u - 100p} 32u)
vcol0_odd col0_odd 0 PULSE(0 {vdd} 31u 100p 100p {1u - 100p} 32u)
vcol1_even col1 col1_odd PULSE(0 {vdd} 1u 100p 100p {1u - 100p} 32u)
vcol1_odd col1_odd 0 PULSE(0 {vdd} 30u 100p 100p {1u - 100p} 32u)
vcol2_even col2 col2_odd PULSE(0 {vdd} 2u 100p 100p {1u - 100p} 32u)
vcol2_odd col2_odd 0 PULSE(0 {vdd} 29u 100p 100p {1u - 100p} 32u)
vcol3_even col3 col3_odd PULSE(0 {vdd} 3u 100p 100p {1u - 100p} 32u)
vcol3_odd col3_odd 0 PULSE(0 {vdd} 28u 100p 100p {1u - 100p} 32u)
vcol4_even col4 col4_odd PULSE(0 {vdd} 4u 100p 100p {1u - 100p} 32u)
vcol4_odd col4_odd 0 PULSE(0 {vdd} 27u 100p 100p {1u - 100p} 32u)
vcol5_even col5 col5_odd PULSE(0 {vdd} 5u 100p 100p {1u - 100p} 32u)
vcol5_odd col5_odd 0 PULSE(0 {vdd} 26u 100p 100p {1u - 100p} 32u)
vcol6_even col6 col6_odd PULSE(0 {vdd} 6u 100p 100p {1u - 100p} 32u)
vcol6_odd col6_odd 0 PULSE(0 {vdd} 25u 100p 100p {1u - 100p} 32u)
vcol7_even col7 col7_odd PULSE(0 {vdd} 7u 100p 100p {1u - 100p} 32u)
vcol7_odd col7_odd 0 PULSE(0 {vdd} 24u 100p 100p {1u - 100p} 32u)
vcol8_even col8 col8_odd PULSE(0 {vdd} 8u 100p 100p {1u - 100p} 32u)
vcol8_odd col8_odd 0 PULSE(0 {vdd} 23u 100p 100p {1u - 100p} 32u)
vcol9_even col9 col9_odd PULSE(0 {vdd} 9u 100p 100p {1u - 100p} 32u)
vcol9_odd col9_odd 0 PULSE(0 {vdd} 22u 100p 100p {1u - 100p} 32u)
vcol10_even col10 col10_odd PULSE(0 {vdd} 10u 100p 100p {1u - 100p} 32u)
vcol10_odd col10_odd 0 PULSE(0 {vdd} 21u 100p 100p {1u - 100p} 32u)
vcol11_even col11 col11_odd PULSE(0 {vdd} 11u 100p 100p {1u - 100p} 32u)
vcol11_odd col11_odd 0 PULSE(0 {vdd} 20u 100p 100p {1u - 100p} 32u)
vcol12_even col12 col12_odd PULSE(0 {vdd} 12u 100p 100p {1u - 100p} 32u)
vcol12_odd col12_odd 0 PULSE(0 {vdd} 19u 100p 100p {1u - 100p} 32u)
vcol13_even col13 col13_odd PULSE(0 {vdd} 13u 100p 100p {1u - 100p} 32u)
vcol13_odd col13_odd 0 PULSE(0 {vdd} 18u 100p 100p {1u - 100p} 32u)
vcol14_even col14 col14_odd PULSE(0 {vdd} 14u 100p 100p {1u - 100p} 32u)
vcol14_odd col14_odd 0 PULSE(0 {vdd} 17u 100p 100p {1u - 100p} 32u)
vcol15_even col15 col15_odd PULSE(0 {vdd} 15u 100p 100p {1u - 100p} 32u)
vcol15_odd col15_odd 0 PULSE(0 {vdd} 16u 100p 100p {1u - 100p} 32u)
vrow0 row0 0 PWL(0 {vdd} 16u {vdd} 16.0001u 0)
vrow1 row1 0 PWL(0 0 16u 0 16.0001u {vdd} 32u {vdd} 32.0001u 0)
vrow2 row2 0 PWL(0 0 32u 0 32.0001u {vdd} 48u {vdd} 48.0001u 0)
vrow3 row3 0 PWL(0 0 48u 0 48.0001u {vdd})

* Fine tap 8, where the Thevenin resistance peaks, then tap 0 of segment 63 from 64 to 65 us
vfine3 fine3 0 PWL(0 {vdd} 64u {vdd} 64.0001u 0)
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

* Test current through the CONV switch of the frontend, 10 nA from 0.6 to 0.9 us of every segment
rconv vdac plate 10k
iprobe 0 plate PULSE(0 10n 0.6u 10n 10n 0.28u 1u)

xstring vdd 0 vrefh vrefl
+ col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0
+ row3 row2 row1 row0 fine3 fine2 fine1 fine0
+ gain_sel15 gain_sel14 gain_sel13 gain_sel12 gain_sel11 gain_sel10 gain_sel9 gain_sel8
+ gain_sel7 gain_sel6 gain_sel5 gain_sel4 gain_sel3 gain_sel2 gain_sel1 gain_sel0
+ offset_code3 offset_code2 offset_code1 offset_code0
+ vdac va vb vcm konlad_string

.save v(vdac) v(plate) v(vrefh) v(refh_source) v(xstring.fine_low) v(xstring.fine_high)
.save v(vrefl) v(xstring.coarse1) v(xstring.coarse2) v(xstring.coarse3) v(xstring.coarse4) v(xstring.coarse5) v(xstring.coarse6) v(xstring.coarse7)
.save v(xstring.coarse8) v(xstring.coarse9) v(xstring.coarse10) v(xstring.coarse11) v(xstring.coarse12) v(xstring.coarse13) v(xstring.coarse14) v(xstring.coarse15)
.save v(vcm) v(xstring.coarse17) v(xstring.coarse18) v(xstring.coarse19) v(xstring.coarse20) v(xstring.coarse21) v(xstring.coarse22) v(xstring.coarse23)
.save v(xstring.coarse24) v(xstring.coarse25) v(xstring.coarse26) v(xstring.coarse27) v(xstring.coarse28) v(xstring.coarse29) v(xstring.coarse30) v(xstring.coarse31)
.save v(xstring.coarse32) v(xstring.coarse33) v(xstring.coarse34) v(xstring.coarse35) v(xstring.coarse36) v(xstring.coarse37) v(xstring.coarse38) v(xstring.coarse39)
.save v(xstring.coarse40) v(xstring.coarse41) v(xstring.coarse42) v(xstring.coarse43) v(xstring.coarse44) v(xstring.coarse45) v(xstring.coarse46) v(xstring.coarse47)
.save v(xstring.coarse48) v(xstring.coarse49) v(xstring.coarse50) v(xstring.coarse51) v(xstring.coarse52) v(xstring.coarse53) v(xstring.coarse54) v(xstring.coarse55)
.save v(xstring.coarse56) v(xstring.coarse57) v(xstring.coarse58) v(xstring.coarse59) v(xstring.coarse60) v(xstring.coarse61) v(xstring.coarse62) v(xstring.coarse63)
.save v(xstring.coarse64)

.control
* Results for each segment
let node_low = vector(64)
let node_high = vector(64)
let fine_low = vector(64)
let fine_high = vector(64)
let switch_max = vector(64)
let thevenin = vector(64)
let reference = vector(64)
let boundary = vector(63)
let fine_total = 0
let coarse_unit = 0
let fine_units = 0
let lsb = 781.25e-6
let s = 0

* Levels 0.55 us into each segment, the probe response at 0.85 us
tran 50n 65u
linearize

* Coarse unit from an unselected segment and the reference current, while segment 0 is selected
* The extracted netlist renumbers its devices, so every current here comes from node voltages.
let reference_0 = (v(refh_source)[11] - v(vrefh)[11]) / 10
let coarse_unit = (v(xstring.coarse33)[11] - v(xstring.coarse32)[11]) / reference_0

* Fine string from the Thevenin resistance at taps 8 and 0 of segment 63, which differ by R_f / 4
* less a quarter of the end switches, under 1 % of R_f
let tap_8 = (v(plate)[1277] - v(plate)[1271]) / 10n
let tap_0 = (v(plate)[1297] - v(plate)[1291]) / 10n
let fine_total = 4 * (tap_8 - tap_0)
let fine_units = fine_total / coarse_unit
repeat 64
  let settled = 20 * s + 11
  let probed = 20 * s + 17
  let upper = s + 1
  if s = 0
    let low = v(vrefl)
  else
    if s = 16
      let low = v(vcm)
    else
      let low = v(xstring.coarse$&s)
    end
  end
  if s = 15
    let up = v(vcm)
  else
    let up = v(xstring.coarse$&upper)
  end
  let node_low[s] = low[settled]
  let node_high[s] = up[settled]
  let fine_low[s] = v(xstring.fine_low)[settled]
  let fine_high[s] = v(xstring.fine_high)[settled]
  let current = (fine_high[s] - fine_low[s]) / fine_total
  let switch_low = (fine_low[s] - node_low[s]) / current
  let switch_high = (node_high[s] - fine_high[s]) / current
  let switch_max[s] = switch_low
  if switch_high > switch_low
    let switch_max[s] = switch_high
  end
  let thevenin[s] = (v(plate)[probed] - v(plate)[settled]) / 10n / 1000
  let reference[s] = (v(refh_source)[settled] - v(vrefh)[settled]) / 10 * 1e6
  let s = s + 1
end

* Boundary step beyond the local LSB, with tap 15 on the line between the fine-string ends
let s = 0
repeat 63
  let tap15 = fine_low[s] + 15 / 16 * (fine_high[s] - fine_low[s])
  let boundary[s] = (fine_low[s + 1] - tap15 - (node_high[s] - node_low[s]) / 16) / lsb
  let s = s + 1
end

* Coarse nodes for the INL, each from the segment that loads it
let value = node_low[0]
echo $&value > coarse_nodes.txt
let s = 1
repeat 63
  let value = node_low[s]
  echo $&value >> coarse_nodes.txt
  let s = s + 1
end
let value = node_high[63]
echo $&value >> coarse_nodes.txt

let iref = vecmax(reference)
let rsw_max = vecmax(switch_max)
let rsw_row0 = vecmax(switch_max[0,15])
let rsw_row3 = vecmax(switch_max[48,63])
let step_max = vecmax(abs(boundary))
let rth_max = vecmax(thevenin)
echo iref_ua = $&iref
echo rsw_max_ohm = $&rsw_max
echo rsw_row0_ohm = $&rsw_row0
echo rsw_row3_ohm = $&rsw_row3
echo boundary_step_lsb = $&step_max
echo rth_max_kohm = $&rth_max
let rth_tap0 = tap_0 / 1000
echo rth_tap0_kohm = $&rth_tap0
echo fine_units = $&fine_units
.endc

.end
