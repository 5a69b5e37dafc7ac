* preamplifier operating point

.options gmin=1e-18 abstol=1e-18

* SUPPLY AND REFERENCES
* Ground starts at mid-supply and moves onto INM before the final op, because
* the 55 milliohm resistors inside the cap_cmim units on INM carry a rounding current
* that grows with the voltage of INM, and the pseudoresistor turns it into
* hundreds of mV at OUT.
Vss vss 0 {-vdd/2}
Vdd vdd 0 {vdd/2}
Vref vref 0 0
Vin in 0 0
Iibias ibias vss 2u
Vrst rst vss 0
XDUT vdd vss in out vref ibias rst preamp

.control
set num_threads=1

* GROUND ON INM
op
let shift = v(xdut.inm)
alter @vss[dc] = @vss[dc] - shift
alter @vdd[dc] = @vdd[dc] - shift
alter @vref[dc] = @vref[dc] - shift
alter @vin[dc] = @vin[dc] - shift
op

* FIGURES
let idd_ua = -i(vdd)*1e6
let vout_offset_mv = (v(out) - v(vref))*1e3
let input_offset_uv = (v(xdut.inm) - v(vref))*1e6
echo "idd_ua = $&idd_ua"
echo "vout_offset_mv = $&vout_offset_mv"
echo "input_offset_uv = $&input_offset_uv"
.endc
.end
