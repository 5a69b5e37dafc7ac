* reset switch open at ff and -40 C

.lib cornerMOShv.lib mos_ff
.temp -40
.options gmin=1e-18 abstol=1e-18

* SWITCH OF THE DESIGN FILE, RST ON VSS, BOTH SIDES AT HALF OF 3.6 V
Vinm inm 0 1.8
Vreset reset 0 1.8
Vrst rst 0 0
XMS reset rst inm 0 sg13_hv_nmos w=0.3u l=0.45u ng=1

.control
set num_threads=1
op
let inm_leakage_aa = -i(vinm)*1e18
echo "inm_leakage_aa = $&inm_leakage_aa"
.endc
.end
