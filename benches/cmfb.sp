Konlad CMFB loop gain of the three preamps in the chain

* supply, VCM tap and bias
vsupply vdd 0 {vdd}
vcm_source vcm_drive 0 {vrefl + 0.2}
rcm vcm_drive vcm 5k
ibias vdd ibias 5u
xbias vdd 0 ibias bias_n1 bias_n2 bias_n3 bias_c1 bias_c2 bias_c3 konlad_bias

* top plates on Cin and Cr, bottom plates on the DAC
vdac_source dac_drive 0 {vrefl + 0.4}
rdac dac_drive dac 10k
xcin top_p dac cap_cmim w=44.7u l=44.7u
xcr top_n dac cap_cmim w=44.7u l=44.7u
ctop_p top_p 0 12f
ctop_n top_n 0 12f
* AZ switch bootstrap, as in konlad_frontend
xboot_p boot_p dac cap_cmim w=22u l=22u
xboot_n boot_n dac cap_cmim w=22u l=22u

* While AZ is low every plate floats on the charge stored at auto-zero, which leakage alone
* cannot set at DC. The inductors hold the plates at VCM for the operating point and are
* open above 100 Hz.
lhold_top_p top_p vcm 1g
lhold_top_n top_n vcm 1g
lhold_1p stage1_p vcm 1g
lhold_1n stage1_n vcm 1g
lhold_2p stage2_p vcm 1g
lhold_2n stage2_n vcm 1g
lhold_3p stage3_p vcm 1g
lhold_3n stage3_n vcm 1g

* AZ from a 1 kOhm driver
vaz_source az_drive 0 {vdd}
raz az_drive az 1k

* injection points between each CMFB output and its load gates
vinject_1 cmfb_in_1 cmfb_out_1 dc 0 ac 0
iinject_1 0 cmfb_in_1 dc 0 ac 0
vinject_2 cmfb_in_2 cmfb_out_2 dc 0 ac 0
iinject_2 0 cmfb_in_2 dc 0 ac 0
vinject_3 cmfb_in_3 cmfb_out_3 dc 0 ac 0
iinject_3 0 cmfb_in_3 dc 0 ac 0

xpreamp_1 vdd 0 top_n top_p stage1_p stage1_n vcm az bias_n1 bias_c1 cmfb_out_1 cmfb_in_1 boot_n boot_p konlad_preamp
xpreamp_2 vdd 0 stage1_p stage1_n stage2_p stage2_n vcm az bias_n2 bias_c2 cmfb_out_2 cmfb_in_2 mid2_p mid2_n konlad_preamp
xpreamp_3 vdd 0 stage2_p stage2_n stage3_p stage3_n vcm az bias_n3 bias_c3 cmfb_out_3 cmfb_in_3 mid3_p mid3_n konlad_preamp

* latch load, reset as during settling
vclk clk 0 0
xlatch vdd 0 stage3_p stage3_n vcm az clk comp konlad_latch
ccomp comp 0 5f

* interstage wire estimate
cwire_1p stage1_p 0 6f
cwire_1n stage1_n 0 6f
cwire_2p stage2_p 0 6f
cwire_2n stage2_n 0 6f
cwire_3p stage3_p 0 6f
cwire_3n stage3_n 0 6f

.control
op
let supply = v(vdd)
set supply = "$&supply"

foreach stage 1 2 3
  set worst = 360
  foreach level 0 1
    if $level = 0
      alter vaz_source dc = 0
    else
      alter vaz_source dc = $supply
    end

    * voltage injection, then current injection
    alter vinject_$stage acmag = 1
    ac dec 40 10k 10g
    set voltage_run = $curplot
    alter vinject_$stage acmag = 0
    alter iinject_$stage acmag = 1
    ac dec 40 10k 10g
    alter iinject_$stage acmag = 0

    * Middlebrook's combination of the two injections
    let tv = -{$voltage_run}.v(cmfb_out_$stage) / {$voltage_run}.v(cmfb_in_$stage)
    let ti = i(vinject_$stage) / (1 - i(vinject_$stage))
    let loop = (tv*ti - 1) / (tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac loop_dc find loop_mag at=10k
    meas ac crossing when loop_mag=1 fall=1
    meas ac phase_at find loop_phase when loop_mag=1 fall=1
    let margin = 180 + phase_at
    echo preamp $stage az $level: loop gain $&loop_dc, crossing $&crossing Hz, margin $&margin deg
    if margin < $worst
      set worst = "$&margin"
    end
  end
  echo pm{$stage}_deg = $worst
end
.endc

.end
