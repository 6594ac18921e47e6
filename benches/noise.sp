Konlad preamp chain input noise, an estimate from .noise

* ngspice has no periodic noise analysis, so this is the chain's small-signal noise with AZ open.
* The output noise from 1 kHz to 1 GHz, well past the chain bandwidth, is divided by the gain at
* 10 kHz, which gives the input noise in the chain's own noise bandwidth.
* Output offset storage samples the chain's noise when AZ opens and meets it again while
* converting, so input_noise_uv counts the open-chain noise power twice. That is exact for the
* white part and pessimistic for flicker noise, which the stored sample partly cancels.
* The kT/C noise that the AZ switches leave on the two top plates is printed beside it as
* ktc_uv. The noise of the string and the sampler switches is left out.

* supply, VCM tap and bias
vsupply vdd 0 {vdd}
vcm_source vcm_drive 0 {vrefl + 0.2}
rcm vcm_drive vcm 5k
ibias vdd ibias 5u
xbias vdd 0 ibias bias_n1 bias_n2 bias_n3 bias_c1 bias_c2 bias_c3 konlad_bias

* input on Cin, Cr on the DAC; source resistances kept quiet so only the chain counts
vin_source vin_drive 0 dc {vrefl + 0.4} ac 1
rin vin_drive vin 1k noisy=0
vdac_source dac_drive 0 {vrefl + 0.4}
rdac dac_drive dac 10k noisy=0
xcin top_p vin cap_cmim w=44.7u l=44.7u
xcr top_n dac cap_cmim w=44.7u l=44.7u
* AZ switch bootstrap plates, as in the frontend
xboot_p boot_p vin cap_cmim w=22u l=22u
xboot_n boot_n dac cap_cmim w=22u l=22u
ctop_p top_p 0 12f
ctop_n top_n 0 12f

* The floating plates hold VCM from auto-zero. The inductors set that operating point and
* are open above 100 Hz, and they make no noise.
lhold_top_p top_p vcm 1g
lhold_top_n top_n vcm 1g
lhold_1p stage1_p vcm 1g
lhold_1n stage1_n vcm 1g
lhold_2p stage2_p vcm 1g
lhold_2n stage2_n vcm 1g
lhold_3p stage3_p vcm 1g
lhold_3n stage3_n vcm 1g

* AZ open
raz az 0 1k

xpreamp_1 vdd 0 top_n top_p stage1_p stage1_n vcm az bias_n1 bias_c1 cmfb_1 cmfb_1 boot_n boot_p konlad_preamp
xpreamp_2 vdd 0 stage1_p stage1_n stage2_p stage2_n vcm az bias_n2 bias_c2 cmfb_2 cmfb_2 mid2_p mid2_n konlad_preamp
xpreamp_3 vdd 0 stage2_p stage2_n stage3_p stage3_n vcm az bias_n3 bias_c3 cmfb_3 cmfb_3 mid3_p mid3_n konlad_preamp

* latch load, reset
vclk clk 0 0
xlatch vdd 0 stage3_p stage3_n vcm az clk comp konlad_latch
ccomp comp 0 5f

* top plates for kT/C
* A second front end, parked and converting, has each top plate on a 1 V AC probe. At 10 kHz the
* probe current gives the plate capacitance, so ktc_uv follows the frontend netlist and corner.
vpark park 0 {vrefl + 0.2}
xplates vdd 0 park park park park park 0 vdd plate_p plate_n park park konlad_frontend
vplate_p plate_p park dc 0 ac 1
vplate_n plate_n park dc 0 ac 1
btemperature temperature 0 v=temper

* interstage wire estimate
cwire_1p stage1_p 0 6f
cwire_1n stage1_n 0 6f
cwire_2p stage2_p 0 6f
cwire_2n stage2_n 0 6f
cwire_3p stage3_p 0 6f
cwire_3n stage3_n 0 6f

* A 1 TOhm shunt on every node lets the operating point converge at ss_cold. Without it
* ngspice falls back to a transient operating point, in which the plate-holding inductors
* never settle. It moves the tt and ff_hot figures by under 0.01 %.
.options rshunt=1e12

.control
op
let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"

ac dec 20 1k 1g
let chain = mag(v(stage3_p) - v(stage3_n))
meas ac chain_gain find chain at=10k
set gain = "$&chain_gain"

* plate capacitance and kT/C
let plate_p = mag(i(vplate_p)) / (2 * pi * frequency)
let plate_n = mag(i(vplate_n)) / (2 * pi * frequency)
meas ac c_plate_p find plate_p at=10k
meas ac c_plate_n find plate_n at=10k
let ktc = 1e6 * sqrt(1.380649e-23 * $kelvin * (1 / c_plate_p + 1 / c_plate_n))
echo ktc_uv = $&ktc

* One summary point lists every device. The figure is printed only if the first-stage
* gain resistor shows thermal noise, because a silent poly resistor would flatter the result.
noise v(stage3_p, stage3_n) vin_source dec 20 1k 1g 1000
setplot noise2
let resistor_noise = "onoise_total_n.xpreamp_1.xsense_p.nr1_body thermal noise"
let input_noise = 1e6 * sqrt(2) * onoise_total / $gain
echo first-stage sense resistor at the output: $&resistor_noise V rms
if resistor_noise > 1e-6
  echo input_noise_uv = $&input_noise
end
.endc

.end
