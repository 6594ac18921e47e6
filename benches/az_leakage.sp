Konlad first preamp: AZ switch leakage against top-plate voltage, and the auto-zero time constant

* supply and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 5u
xbias vdd 0 ibias bias_n1 bias_n2 bias_n3 bias_c1 bias_c2 bias_c3 konlad_bias

* Leakage: AZ low, TOPN at VCM and TOPP forced to each plate voltage. The preamp draws VCM
* through its own source, so that source's current is what the AZ switches pass. The middle
* nodes of the switches are left to find their own level, which is what they do in a long
* hold without the bootstrap.
vcm_leak vcm_leak 0 {vrefl + 0.2}
vtop_n top_n 0 {vrefl + 0.2}
vtop_p top_p 0 {vrefl + 0.2}
vaz_low az_low 0 0
xpreamp_leak vdd 0 top_n top_p leak_p leak_n vcm_leak az_low bias_n1 bias_c1 cmfb_1 cmfb_1 leak_mid_p
+ leak_mid_n konlad_preamp
* the storage plates only need a DC path here
rhold_p leak_p vcm_leak 1g
rhold_n leak_n vcm_leak 1g

* Time constant: AZ high while sampling, then a 0.4 V input step kicks the top plates
vcm_source vcm_drive 0 {vrefl + 0.2}
rcm vcm_drive vcm 5k
vin_source vin_drive 0 pwl(0 0.6 100n 0.6 101n 1.0)
rin vin_drive vin 1k
vdac_source vdac 0 0.6
vrefl_source vrefl 0 {vrefl}
va_source va 0 {vrefl + 3.5*(vrefh - vrefl)/1024}
vb_source vb 0 {vrefl + 4*(vrefh - vrefl)/1024}
vsample sample 0 {vdd}
vconv conv 0 0
vaz_high az_high 0 {vdd}
xfrontend vdd 0 vin vdac vrefl va vb sample conv plate_p plate_n boot_p boot_n konlad_frontend
xpreamp_kick vdd 0 plate_n plate_p kick_p kick_n vcm az_high bias_n2 bias_c2 cmfb_2 cmfb_2 boot_n boot_p
+ konlad_preamp
rload_p kick_p vcm 1g
rload_n kick_n vcm 1g

.options method=gear reltol=1e-4

.control
* plate current and switch current, in pA, from VCM down to just below VSS
dc vtop_p -0.06 0.42 0.005
let plate_pa = 1e12*i(vtop_p)
let switch_pa = -1e12*i(vcm_leak)
foreach level 0.40 0.30 0.20 0.10 0.05 0.02 0.00 -0.05
  meas dc plate_now find plate_pa at=$level
  meas dc switch_now find switch_pa at=$level
  echo top plate at $level V, switch $&switch_now pA and plate total $&plate_now pA
end

* the MSB trial of a full-scale input leaves the plate about 20 mV above VSS
meas dc plate_low find plate_pa at=0.02
meas dc switch_low find switch_pa at=0.02
set plate_low = "$&plate_low"
set switch_low = "$&switch_low"

* auto-zero time constant from the tail of the kick's decay, 10 mV down to 10 mV over e
tran 0.5n 2u
let kick = v(plate_p) - v(vcm)
meas tran decay_start when kick=10m fall=1 from=100n
meas tran decay_end when kick={10m/exp(1)} fall=1 from=100n
let az_tau_ns = 1e9*(decay_end - decay_start)
let switch_pa = $switch_low
let plate_pa = $plate_low
print switch_pa plate_pa az_tau_ns
.endc

.end
