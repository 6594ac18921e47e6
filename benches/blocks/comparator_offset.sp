Konlad comparator: input-referred offset after auto-zero, preamp chain and latch

.include spice/konlad_comparator.sp

* DAC source stand-in, at least as slow as the extracted string at ss_cold
* 82 kOhm is the coarse-node path, the row and column switches (string_dc rsw_max_ohm) in
* series with the fine selector at mid-rail, about 78 kOhm.
.param r_coarse=82k c_coarse=150f

* clock and control timing
* AZ opens one logic output delay after the rising edge, as in the converter, where the logic
* drives it through the output bridges. logic_delay is the bridges file's own value, which the
* block runner sets ahead of this deck.
.param period={1/650k} half={period/2} edge=100p
.param t_sample={period + logic_delay} t_az={2*period + half + logic_delay} t_conv={3*period + logic_delay}

* input and trip level
* With Cg and Cr the trip level of VDAC is (VIN + c VREFL)/(1 + c) + (VB - VA), c = Cg/Cin,
* and a change of VDAC counts 1 + c times at the input. The model's block runner reads c_in
* and c_gain from the konlad_frontend of the netlist under judgment and sets them ahead of
* this deck.
.param lsb={(vrefh - vrefl)/1024}
.param vin_level=0.6
.param c_ratio={c_gain/c_in}
.param va_level={vrefl + 3.5*lsb} vb_level={va_level + 0.5*lsb}
.param trip={(vin_level + c_ratio*vrefl)/(1 + c_ratio) + vb_level - va_level}
.csparam dac_scale={1/(1 + c_ratio)}
.csparam comp_threshold={vdd/2}

* supply, references and bias
vsupply vdd 0 {vdd}
vrefl_source vrefl_drive 0 {vrefl}
rrefl vrefl_drive vrefl 10
crefl vrefl 0 200f
* VA, VB and VCM as the extracted string drives them
* The latch fires 1 ns before AZ opens and kicks VCM, so these nodes need the string's
* capacitance as well as its resistance. Each is a single pole fitted to the extracted string's
* impedance at tt (AC from 10 kHz to 10 MHz, segment 32 selected, production words): VCM 5.08 kOhm
* falling to 3.16 kOhm at 10 MHz, VA 42.5 to 30.7 kOhm and VB 54.4 to 37.9 kOhm.
va_source va_drive 0 {va_level}
ra va_drive va 42k
cva va 0 0.36p
vb_source vb_drive 0 {vb_level}
rb vb_drive vb 54k
cvb vb 0 0.3p
vcm_source vcm_drive 0 {vrefl + 0.2}
rcm vcm_drive vcm 5.1k
cvcm vcm 0 3.9p
ibias vdd ibias 5u

* input through 1 kOhm
vin_source vin_drive 0 {vin_level}
rin vin_drive vin 1k

* DAC at the trip level plus a test step
* The control section sets vstep_source before the run and between latch instants.
vdac_source dac_trip 0 {trip}
vstep_source dac_drive dac_trip 0
rdac dac_drive vdac {r_coarse}
cdac vdac 0 {c_coarse}

* control lines, each through a bridge-like 1 kOhm
* Every clock edge is a pwl corner, so it starts and ends on a breakpoint and the first step
* after it is short. With a pulse source one mismatch sample at ff_hot stopped on its time
* step at a latch clock edge.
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
+ {13*period + half} 0 {13*period + half + edge} {vdd} {14*period} {vdd} {14*period + edge} 0
+ {14*period + half} 0 {14*period + half + edge} {vdd} {15*period} {vdd} {15*period + edge} 0
+ {15*period + half} 0 {15*period + half + edge} {vdd} {16*period} {vdd} {16*period + edge} 0
+ {16*period + half} 0 {16*period + half + edge} {vdd} {17*period} {vdd} {17*period + edge} 0
+ {17*period + half} 0 {17*period + half + edge} {vdd} {18*period} {vdd} {18*period + edge} 0
+ {18*period + half} 0 {18*period + half + edge} {vdd} {19*period} {vdd} {19*period + edge} 0
+ {19*period + half} 0 {19*period + half + edge} {vdd} {20*period} {vdd} {20*period + edge} 0
+ {20*period + half} 0 {20*period + half + edge} {vdd} {21*period} {vdd} {21*period + edge} 0
+ {21*period + half} 0 {21*period + half + edge} {vdd} {22*period} {vdd} {22*period + edge} 0
+ {22*period + half} 0 {22*period + half + edge} {vdd} {23*period} {vdd} {23*period + edge} 0
+ {23*period + half} 0 {23*period + half + edge} {vdd} {24*period} {vdd} {24*period + edge} 0
+ {24*period + half} 0 {24*period + half + edge} {vdd} {25*period} {vdd} {25*period + edge} 0
+ {25*period + half} 0 {25*period + half + edge} {vdd} {26*period} {vdd} {26*period + edge} 0
+ {26*period + half} 0 {26*period + half + edge} {vdd} {27*period} {vdd} {27*period + edge} 0
+ {27*period + half} 0 {27*period + half + edge} {vdd} {28*period} {vdd} {28*period + edge} 0
+ {28*period + half} 0 {28*period + half + edge} {vdd} {29*period} {vdd} {29*period + edge} 0
+ {29*period + half} 0 {29*period + half + edge} {vdd} {30*period} {vdd} {30*period + edge} 0
+ {30*period + half} 0 {30*period + half + edge} {vdd} {31*period} {vdd} {31*period + edge} 0)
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
ccomp comp 0 5f

.options method=gear reltol=1e-4
.save v(comp) v(xcomparator.top_p) v(xcomparator.top_n) v(xcomparator.stage3_p) v(xcomparator.stage3_n)

.control
let period = 1/650e3
let half = period/2
let dac_delay = 10n
let test = 100u
let budget = 60u
let last = 11
let hold = 4
let latch = vector(last + 2*hold + 3)*period + half
let t_stop = latch[last + 2*hold + 2] + 500n
let readings = vector(last + 1)*0
let decisions = vector(last + 1)*0
let tops = vector(last + 1)*0

* Offset figures
* offset_uv is in VIN terms, and COMP is 1 when VIN is above the trip level by more than it.
* The first two instants put -100 uV and +100 uV on the comparator, and the line through their
* readings gives chain_gain and the zero of the preamp chain. Auto-zero does not store the
* latch's own offset, so the later instants search for the latch threshold in latch-input
* volts. offset_uv includes the latch, to within about 1 uV (5 uV for a latch near its 60 uV
* budget), and latch_offset_uv is the latch's share. chain_gain is latch-input volts per
* top-plate volt, as in the comparator bench.
* With mismatch the chain's zero keeps moving after auto-zero, by up to 30 uV over these
* instants at ff_hot. offset_drift_uv is its move from the first two instants to the last.

* auto-zero, then a stop before each DAC step
* The stops let each level follow the last decision, as the SAR logic does. A 20 ns step
* ceiling keeps a run near 5 s, and 5 ns moved offset_uv by under 0.1 uV.
let difference = -test
let source_level = -difference*dac_scale
alter vstep_source dc = $&source_level
let t_next = 4*period + dac_delay
stop when time > $&t_next
tran 20n $&t_stop

let lower = 0
let upper = 0
let have_lower = 0
let have_upper = 0
let reach = 8m
let zero_before = 0
let k = 3
while k le last
  * reading just before the latch instant, and the decision after it
  * The measures print to /dev/null so that the log holds only the figures. A failed measure
  * still reports.
  let t_read = latch[k] - 2n
  let t_decided = latch[k] + 400n
  meas tran stage_p find v(xcomparator.stage3_p) at=$&t_read > /dev/null
  meas tran stage_n find v(xcomparator.stage3_n) at=$&t_read > /dev/null
  meas tran top_p find v(xcomparator.top_p) at=$&t_read > /dev/null
  meas tran top_n find v(xcomparator.top_n) at=$&t_read > /dev/null
  meas tran comp_now find v(comp) at=$&t_decided > /dev/null
  let reading = stage_p - stage_n
  let high = comp_now gt comp_threshold
  let readings[k] = reading
  let decisions[k] = high
  let tops[k] = top_n - top_p

  * threshold bracket
  if high
    if (have_upper eq 0) | (reading lt upper)
      let upper = reading
    end
    let have_upper = 1
  else
    if (have_lower eq 0) | (reading gt lower)
      let lower = reading
    end
    let have_lower = 1
  end
  if k eq 4
    let gain = (readings[4] - readings[3])/(2*test)
  end

  * next level
  * The first search level puts the chain at its zero. From there the step doubles from 8 mV
  * until the decision changes, and then halves. Each level also allows for the zero's move
  * over the last period.
  if k lt last
    if k eq 3
      let difference = test
    else
      if k eq 4
        let target = 0
        if have_lower*(lower gt 0)
          let target = lower + reach
          let reach = 2*reach
        end
        if have_upper*(upper lt 0)
          let target = upper - reach
          let reach = 2*reach
        end
      else
        if have_lower eq 0
          let target = upper - reach
          let reach = 2*reach
        else
          if have_upper eq 0
            let target = lower + reach
            let reach = 2*reach
          else
            if (upper - lower) gt (2*reach)
              let target = high*(upper - reach) + (1 - high)*(lower + reach)
              let reach = 2*reach
            else
              let target = (lower + upper)/2
            end
          end
        end
      end
      let zero = difference - reading/gain
      let zero_step = (k gt 4)*(zero - zero_before)
      let zero_before = zero
      let difference = zero + zero_step + target/gain
    end
    let source_level = -difference*dac_scale
    alter vstep_source dc = $&source_level
    delete all
    if k lt last
      let t_next = (k + 2)*period + dac_delay
      stop when time > $&t_next
    end
    resume
  end
  let k = k + 1
end

* History
* The gate current of the preamps' input pairs moves the held plates while a trial overdrives
* the chain, by an amount that follows the trial's sign and size. The level is held for four
* trials past the chain's zero, then put back on the zero, whose move is read. This is done at
* a small positive overdrive and at the largest negative one that the SAR asks for (VIN at
* VREFL against the MSB trial), and the model fits its history term to the two moves.
let zero_start = difference - readings[last]/gain
let history_plus = 0.1
let history_minus = -0.4
let phase = 0
let zero_now = zero_start
while phase lt 2
  let start = last + 1 + phase*(hold + 1)
  let difference = zero_now + (phase eq 0)*history_plus + (phase eq 1)*history_minus
  let source_level = -difference*dac_scale
  alter vstep_source dc = $&source_level
  delete all
  let t_next = (start + hold)*period + dac_delay
  stop when time > $&t_next
  resume
  let difference = zero_now
  let source_level = -difference*dac_scale
  alter vstep_source dc = $&source_level
  delete all
  if phase eq 0
    let t_next = (start + hold + 1)*period + dac_delay
    stop when time > $&t_next
  end
  resume
  let t_read = latch[start + hold] - 2n
  meas tran stage_p find v(xcomparator.stage3_p) at=$&t_read > /dev/null
  meas tran stage_n find v(xcomparator.stage3_n) at=$&t_read > /dev/null
  let zero_after = difference - (stage_p - stage_n)/gain
  if phase eq 0
    let history_plus_uv = 1e6*(zero_after - zero_now)/hold
  else
    let history_minus_uv = 1e6*(zero_after - zero_now)/hold
  end
  let zero_now = zero_after
  let phase = phase + 1
end

* sign check
* A decision may disagree with the sign of its reading only within the latch offset budget.
* At ff_hot the latch threshold also wanders by about 1 mV during the search, so two decisions
* near it can contradict each other. The bracket then spans both, and its middle is taken.
let wrong = 0
let k = 3
while k le last
  let beyond = abs(readings[k]) gt budget*gain
  let wrong = wrong + beyond*(decisions[k] ne (readings[k] gt 0))
  let k = k + 1
end

* figures
* An open bracket leaves latch_offset undefined, so that the echo lines fail.
if have_lower*have_upper
  let latch_offset = (lower + upper)/(2*gain)
end
let chain_zero = -test - readings[3]/gain
let chain_zero_last = zero_start
let offset_uv = 1e6*(chain_zero + latch_offset)
let latch_offset_uv = 1e6*latch_offset
let offset_drift_uv = 1e6*(chain_zero_last - chain_zero)
let chain_gain = (readings[4] - readings[3])/(tops[4] - tops[3])
let decisions_consistent = wrong eq 0
echo offset_uv = $&offset_uv
echo latch_offset_uv = $&latch_offset_uv
echo offset_drift_uv = $&offset_drift_uv
echo chain_gain = $&chain_gain
echo decisions_consistent = $&decisions_consistent
echo history_plus_v = $&history_plus
echo history_minus_v = $&history_minus
echo history_plus_uv = $&history_plus_uv
echo history_minus_uv = $&history_minus_uv
.endc

.end
