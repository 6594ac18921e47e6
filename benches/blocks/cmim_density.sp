Konlad cap_cmim area and perimeter capacitance at the corner, from the kit's cmim_core model

* The model's own parameters are read rather than a plate's capacitance, so that a mismatch
* sample's draw on the test plate stays out of the figures. The kit's cap_cmim gives cmim_core
* its sizes in um, so cj is per um2 and cjsw per um.
cplate plate 0 cmim_core l=10 w=10
vplate plate 0 0

.control
op
let cmim_area = @cmim_core[cj]
let cmim_perimeter = @cmim_core[cjsw]
echo cmim_area = $&cmim_area
echo cmim_perimeter = $&cmim_perimeter
.endc

.end
