* reset chain with OUT near INM and at either rail

.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.options gmin=1e-18 abstol=1e-18

* CHAIN OF THE DESIGN FILE, GATES ON VSS, WELL ON VDD
Vdd vdd 0 {vdd}
Vinm inm 0 {vdd/2}
Vout out 0 {vdd/2 + 0.01}
XMR1 out 0 chain1 vdd sg13_hv_pmos w=0.3u l=50u ng=1
XMR2 chain1 0 chain2 vdd sg13_hv_pmos w=0.3u l=50u ng=1
XMR3 chain2 0 chain3 vdd sg13_hv_pmos w=0.3u l=50u ng=1
XMR4 chain3 0 inm vdd sg13_hv_pmos w=0.3u l=50u ng=1

.control
set num_threads=1

* NEAR INM
op
let chain_mohm = 0.01/(-i(vout))/1e6
echo "chain_mohm = $&chain_mohm"

* OUT AT VSS AND AT VDD
alter @vout[dc] = 0
op
let out_low_na = -i(vout)*1e9
echo "out_low_na = $&out_low_na"
alter @vout[dc] = vdd
op
let out_high_na = -i(vout)*1e9
echo "out_high_na = $&out_high_na"
.endc
.end
