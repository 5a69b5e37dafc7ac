* capacitance of the Ci/Cf array at 10 kHz

.lib cornerCAP.lib cap_typ
.include preamp_caps.spice

* CI: IN DRIVEN, INM AND OUT AT GROUND
Vin1 in1 0 dc 0 ac 1
Vinm1 inm1 0 dc 0
Xci inm1 in1 0 0 preamp_caps

* CF: OUT DRIVEN, INM AND IN AT GROUND
Vout2 out2 0 dc 0 ac 1
Vinm2 inm2 0 dc 0
Xcf inm2 0 out2 0 preamp_caps

.control
set num_threads=1
ac lin 1 10k 10k

* FIGURES
let ci_ff = mag(i(Vinm1))/(2*pi*10e3)*1e15
let cf_ff = mag(i(Vinm2))/(2*pi*10e3)*1e15
echo "ci_ff = $&ci_ff"
echo "cf_ff = $&cf_ff"
.endc
.end
