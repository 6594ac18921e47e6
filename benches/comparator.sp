Konlad comparator: +/-390 uV decisions, each after an opposite full-scale decision

.include spice/konlad_comparator.sp

* DAC source stand-ins, at least as slow as the extracted string at ss_cold
* The coarse-node path is the row and column switches (string_dc rsw_max_ohm, 1.7 kOhm) in
* series with the fine selector at mid-rail (about 78 kOhm, string_dc rth_max_kohm of 357 kOhm
* less a quarter of the 1.08 MOhm fine string and the 10 kOhm CONV switch). The mid-tap path
* is above string_dc rth_max_kohm, loaded so that with this comparator its time constant
* (dac_tau_ns, about 95 ns) is above the 78 ns of the settling bench on the extracted string.
.param r_coarse=82k c_coarse=150f
.param r_mid=380k c_mid=160f

* clock and control timing
.param period={1/650k} half={period/2} edge=100p
.param logic_delay=1n dac_delay=10n
.param t_sample={period + logic_delay} t_az={2*period + half} t_conv={3*period + logic_delay}

* input and trip level
* With Cg and Cr the trip level of VDAC is (VIN + c VREFL)/(1 + c) + (VB - VA), c = Cg/Cin,
* and a change of VDAC counts 1 + c times at the input. c comes from the plate sizes of
* konlad_frontend and must follow them.
.param lsb={(vrefh - vrefl)/1024}
.param vin_level=0.6
.param c_in={44.7*44.7*1.5 + 4*44.7*0.04} c_gain={3.11*3.11*1.5 + 4*3.11*0.04}
.param c_ratio={c_gain/c_in}
.param va_level={vrefl + 3.5*lsb} vb_level={va_level + 0.5*lsb}
.param trip={(vin_level + c_ratio*vrefl)/(1 + c_ratio) + vb_level - va_level}
.param decision=390u
.param dac_low={trip - decision/(1 + c_ratio)} dac_high={trip + decision/(1 + c_ratio)}

.param small=40u
.param small_low={trip - small/(1 + c_ratio)} small_high={trip + small/(1 + c_ratio)}

* Opposite decisions
* A full-scale opposite decision means the MSB trial of a full-scale input, with VIN at one
* reference and VDAC at mid-scale, which puts 0.4 V across the comparator. The SAR never asks
* more of an in-range input. The first run takes it through the coarse-node source and the
* second run takes 16 LSB through the mid-tap source. The 0.8 V case and VIN at a rail are
* over-range and are run outside CI by changing vin_level, step_up and step_down.
.param mid_tap=0
.param dac_step={mid_tap ? 12.5m : 0.4}
.param step_up={dac_step} step_down={dac_step}
.param od_high={dac_low + step_up} od_low={dac_high - step_down}
.param dac_previous={vin_level - 0.4}

* supply, references and bias
vsupply vdd 0 {vdd}
vrefl_source vrefl_drive 0 {vrefl}
rrefl vrefl_drive vrefl 10
* VREFL line load; without it the 10 Ohm node alone stalled the time step at ff_hot
crefl vrefl 0 200f

* VA and VB from the offset sub-ladder, about 60 kOhm each
va_source va_drive 0 {va_level}
ra va_drive va 60k
vb_source vb_drive 0 {vb_level}
rb vb_drive vb 60k

* VCM is coarse node 16 of the string, about 5 kOhm
vcm_source vcm_drive 0 {vrefl + 0.2}
rcm vcm_drive vcm 5k
ibias vdd ibias 5u

* input through 1 kOhm
vin_source vin_drive 0 {vin_level}
rin vin_drive vin 1k

* DAC behind the string's Thevenin resistance and load
* Cycle 0 stands for the end of the previous conversion, so sampling starts with a full
* plate kick. VDAC is set 10 ns after each clock edge for the latch instant half a period
* later (level dK for latch instant K, held to the end from instant 12), and the level for
* instant 3 is set during sampling.
* The first order: a +/-40 uV pair for the small-signal gain, then three groups of overdrive,
* test and the test level held for one more latch instant, which gives the settled value.
* The last positive test follows the negative overdrive that puts the first top plate near VSS.
* The alternating order (alternating = 1): every trial from instant 3 to 12 alternates an
* opposite 0.4 V decision and a test, so the plate under the input is taken near VSS twice
* before the last positive test.
.param alternating=0
.param d3={alternating ? od_high : small_low} d4={alternating ? dac_low : small_high}
+ d5={alternating ? od_low : od_high} d6={alternating ? dac_high : dac_low}
+ d7={alternating ? od_high : dac_low} d8={alternating ? dac_low : od_low}
+ d9={alternating ? od_low : dac_high}
* instants 10 to 12 are the same in both orders
.param d10={dac_high} d11={od_high} d12={dac_low}
.param t1={period + dac_delay} t4={4*period + dac_delay} t5={5*period + dac_delay}
+ t6={6*period + dac_delay} t7={7*period + dac_delay} t8={8*period + dac_delay}
+ t9={9*period + dac_delay} t10={10*period + dac_delay} t11={11*period + dac_delay}
+ t12={12*period + dac_delay}
vdac_source dac_drive 0 pwl(0 {dac_previous} {t1} {dac_previous} {t1 + 1n} {d3}
+ {t4} {d3} {t4 + 1n} {d4} {t5} {d4} {t5 + 1n} {d5} {t6} {d5} {t6 + 1n} {d6}
+ {t7} {d6} {t7 + 1n} {d7} {t8} {d7} {t8 + 1n} {d8} {t9} {d8} {t9 + 1n} {d9}
+ {t10} {d9} {t10 + 1n} {d10} {t11} {d10} {t11 + 1n} {d11} {t12} {d11} {t12 + 1n} {d12})
rdac dac_drive vdac {mid_tap ? r_mid : r_coarse}
cdac vdac 0 {mid_tap ? c_mid : c_coarse}

* control lines as the logic drives them, each through a bridge-like 1 kOhm
* Every clock edge is a pwl corner, so it starts and ends on a breakpoint and the first step
* after it is short. With a pulse source some mismatch samples at ss_cold stopped on their time
* step at a latch clock edge during auto-zero.
vclk_source clk_drive 0 pwl(0 0
+ {half} 0 {half + edge} {vdd} {1*period} {vdd} {1*period + edge} 0
+ {1*period + half} 0 {1*period + half + edge} {vdd} {2*period} {vdd} {2*period + edge} 0
+ {2*period + half} 0 {2*period + half + edge} {vdd} {3*period} {vdd} {3*period + edge} 0
+ {3*period + half} 0 {3*period + half + edge} {vdd} {4*period} {vdd} {4*period + edge} 0
+ {4*period + half} 0 {4*period + half + edge} {vdd} {5*period} {vdd} {5*period + edge} 0
+ {5*period + half} 0 {5*period + half + edge} {vdd} {6*period} {vdd} {6*period + edge} 0
+ {6*period + half} 0 {6*period + half + edge} {vdd} {7*period} {vdd} {7*period + edge} 0
+ {7*period + half} 0 {7*period + half + edge} {vdd} {8*period} {vdd} {8*period + edge} 0
+ {8*period + half} 0 {8*period + half + edge} {vdd} {9*period} {vdd} {9*period + edge} 0
+ {9*period + half} 0 {9*period + half + edge} {vdd} {10*period} {vdd} {10*period + edge} 0
+ {10*period + half} 0 {10*period + half + edge} {vdd} {11*period} {vdd} {11*period + edge} 0
+ {11*period + half} 0 {11*period + half + edge} {vdd} {12*period} {vdd} {12*period + edge} 0
+ {12*period + half} 0 {12*period + half + edge} {vdd} {13*period} {vdd} {13*period + edge} 0
+ {13*period + half} 0 {13*period + half + edge} {vdd} {14*period} {vdd} {14*period + edge} 0)
rclk clk_drive clk 1k
vaz_source az_drive 0 pwl(0 {vdd} {t_az} {vdd} {t_az + edge} 0)
raz az_drive az 1k
vsample_source sample_drive 0 pwl(0 0 {t_sample} 0 {t_sample + edge} {vdd} {t_conv} {vdd}
+ {t_conv + edge} 0)
rsample sample_drive sample 1k
vconv_source conv_drive 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample + edge} 0 {t_conv} 0
+ {t_conv + edge} {vdd})
rconv conv_drive conv 1k

xcomparator vdd 0 vin vdac vrefl va vb vcm ibias sample conv az clk comp konlad_comparator

* COMP into the logic's input bridge, 50 um of wire
ccomp comp 0 5f
acomp [comp] [comp_digital] comp_bridge
.model comp_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

.options method=gear reltol=1e-4
.save v(vdd) v(comp) v(va) v(va_drive) v(vcm) v(vdac) v(dac_drive) v(xcomparator.top_p) v(xcomparator.top_n)
+ v(xcomparator.stage3_p) v(xcomparator.stage3_n)

.control
let period = 1/650e3
let half = period/2
let t_az = 2*period + half - 1n
let t_stop = 13*period + half + 10n
let latch = vector(14)*period + half
let read = latch + 400n
let t_small_high = latch[3]
let t_small_low = latch[4]
let t_high = latch[7]
let t_low = latch[10]
let t_after = latch[13]
let t_step = 9*period + 10n

* The COMP bridge makes ngspice cut trtol to 1 for the whole circuit; 7 is its default.
set xtrtol=7

* coarse-node source and 0.4 V steps, then the mid-tap source and 16 LSB steps
* A 20 ns step ceiling costs a quarter less CPU than the 5 ns that tran's step would set, and
* moved the residual at the latch instant by under 0.5 uV.
tran 5n $&t_stop 0 20n
let latch_in = v(xcomparator.stage3_p) - v(xcomparator.stage3_n)
let top = v(xcomparator.top_n) - v(xcomparator.top_p)
let top_error = v(xcomparator.top_p) - v(vcm)
let va_error = v(va) - v(va_drive)
meas tran vdd_run find v(vdd) at=1n
meas tran top_residual find top_error at=$&t_az
meas tran va_residual find va_error at=$&t_az
set threshold = "$&vdd_run"
set top_residual_uv = "$&top_residual"
set va_residual_uv = "$&va_residual"

* three tests: sign, settled error and the held level
let wrong = 0
let error = 0
foreach k 6 9 12
  let t_read = read[$k]
  let t_latch = latch[$k]
  let t_held = latch[$k + 1]
  meas tran comp_now find v(comp) at=$&t_read
  meas tran latch_now find latch_in at=$&t_latch
  meas tran latch_held find latch_in at=$&t_held
  let expected = ($k ne 9)
  let wrong = wrong + ((comp_now gt $threshold/2) ne expected)
  let error_now = abs(latch_now - latch_held)
  let error = (error + error_now + abs(error - error_now))/2
end

* gains from the held tests and from the +/-40 uV pair
meas tran latch_high find latch_in at=$&t_high
meas tran latch_low find latch_in at=$&t_low
meas tran top_high find top at=$&t_high
meas tran top_low find top at=$&t_low
meas tran latch_small_high find latch_in at=$&t_small_high
meas tran latch_small_low find latch_in at=$&t_small_low
meas tran top_small_high find top at=$&t_small_high
meas tran top_small_low find top at=$&t_small_low
let decision_gain = (latch_high - latch_low)/(top_high - top_low)
let small_gain = (latch_small_high - latch_small_low)/(top_small_high - top_small_low)
set wrong_so_far = "$&wrong"
set error_coarse = "$&error"
set decision_gain = "$&decision_gain"
set small_gain = "$&small_gain"

* held sample moved by the overdrive pair, between two instants at the same DAC level
meas tran top_after find top at=$&t_after
let held_shift = abs(top_after - top_high)
set held_shift = "$&held_shift"

* alternating order on the coarse-node source: tests at instants 4, 8 and 12 are positive and
* at 6 and 10 negative, each right after an opposite 0.4 V decision
alterparam alternating = 1
reset
let t_stop_alternating = read[12] + 10n
tran 5n $&t_stop_alternating 0 20n
let top = v(xcomparator.top_n) - v(xcomparator.top_p)
let wrong = $wrong_so_far
let top_margin = 1
foreach k 4 6 8 10 12
  let t_read = read[$k]
  let t_latch = latch[$k]
  meas tran comp_now find v(comp) at=$&t_read
  meas tran top_now find top at=$&t_latch
  let expected = ($k eq 4) + ($k eq 8) + ($k eq 12)
  let wrong = wrong + ((comp_now gt $threshold/2) ne expected)
  let top_signed = (2*expected - 1)*top_now
  let top_margin = (top_margin + top_signed - abs(top_margin - top_signed))/2
end
set wrong_so_far = "$&wrong"
set top_margin = "$&top_margin"

* mid-tap source, first order
alterparam alternating = 0
alterparam mid_tap = 1
reset
tran 5n $&t_stop 0 20n
let latch_in = v(xcomparator.stage3_p) - v(xcomparator.stage3_n)
let top = v(xcomparator.top_n) - v(xcomparator.top_p)
let wrong = $wrong_so_far
let error = $error_coarse
foreach k 6 9 12
  let t_read = read[$k]
  let t_latch = latch[$k]
  let t_held = latch[$k + 1]
  meas tran comp_now find v(comp) at=$&t_read
  meas tran latch_now find latch_in at=$&t_latch
  meas tran latch_held find latch_in at=$&t_held
  let expected = ($k ne 9)
  let wrong = wrong + ((comp_now gt $threshold/2) ne expected)
  let error_now = abs(latch_now - latch_held)
  let error = (error + error_now + abs(error - error_now))/2
end
meas tran latch_small_high find latch_in at=$&t_small_high
meas tran latch_small_low find latch_in at=$&t_small_low
meas tran top_small_high find top at=$&t_small_high
meas tran top_small_low find top at=$&t_small_low
let small_gain_mid = (latch_small_high - latch_small_low)/(top_small_high - top_small_low)

* DAC time constant of the mid-tap source with this load, from the 16 LSB step at t_step
let t_before = t_step - 5n
let t_settled = t_step + 700n
meas tran dac_from find v(dac_drive) at=$&t_before
meas tran dac_to find v(dac_drive) at=$&t_settled
let dac_edge = dac_from + (1 - 1/exp(1))*(dac_to - dac_from)
meas tran dac_cross when v(vdac)=$&dac_edge rise=1 from=$&t_step

* figures
let wrong_decisions = wrong
let alternating_top_uv = 1e6*$top_margin
let chain_gain = ($small_gain + small_gain_mid - abs($small_gain - small_gain_mid))/2
let residual_uv = 1e6*error/$decision_gain
let decision_gain = $decision_gain
let top_residual_uv = 1e6*$top_residual_uv
let va_residual_uv = 1e6*$va_residual_uv
let held_shift_uv = 1e6*$held_shift
let dac_tau_ns = 1e9*(dac_cross - t_step)
print wrong_decisions alternating_top_uv residual_uv chain_gain decision_gain top_residual_uv va_residual_uv held_shift_uv dac_tau_ns
.endc

.end
