* preamplifier input-referred noise

.options gmin=1e-18 abstol=1e-18

* SUPPLY AND REFERENCES
* Ground starts at mid-supply and moves onto INM before the noise runs, as in
* the operating point bench, so that the pseudoresistor sits at its true bias.
Vss vss 0 {-vdd/2}
Vdd vdd 0 {vdd/2}
Vref vref_source 0 0
Vin in 0 0 ac 1
Iibias ibias vss 2u
Vrst rst vss 0
XDUT vdd vss in out vref ibias rst preamp

* VREF FILTER
* Rref is 1 milliohm, too small to add noise, for the first run and 500 kohm for
* the second, where with Cref it leaves 8 nV/rtHz on VREF at 3 kHz.
Rref vref_source vref 1m
Cref vref vss 1.2n

* LOAD
Cload out vss 10p

.control
set num_threads=1

* GROUND ON INM
op
let shift = v(xdut.inm)
alter @vss[dc] = @vss[dc] - shift
alter @vdd[dc] = @vdd[dc] - shift
alter @vref[dc] = @vref[dc] - shift
alter @vin[dc] = @vin[dc] - shift

* NOISE WITH A QUIET VREF
noise v(out) vin lin 2 1k 3k
setplot previous
let vn_1k_nv = inoise_spectrum[0]*1e9
let vn_3k_nv = inoise_spectrum[1]*1e9
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_3k_nv = $&vn_3k_nv"
set vn_3k_nv = "$&vn_3k_nv"

* NOISE WITH VREF THROUGH 500 KOHM
alter rref 500k
noise v(out) vin lin 2 1k 3k
setplot previous
let vn_3k_vref_nv = inoise_spectrum[1]*1e9
let vref_share_3k_nv = sqrt(vn_3k_vref_nv^2 - $vn_3k_nv^2)
echo "vn_3k_vref_nv = $&vn_3k_vref_nv"
echo "vref_share_3k_nv = $&vref_share_3k_nv"
.endc
.end
