* Konlad logic interface: the bridges between the analog core and konlad_sar, and the logic's output delay
* Shared by the converter and by every bench that drives the string's controls as the converter does.

* Clock to a registered output of the logic
* An upper bound: OpenSTA on the routed logic gives CLK to AZ falling as 0.95 ns at the
* platform's slow corner and 0.36 ns at its fast corner, with 10 fF on AZ and a 5 % derate.
.param logic_delay=1n

* Bridge edges as a standard cell's, not the 1 ns default
.model konlad_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model konlad_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
