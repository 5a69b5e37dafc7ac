* hv pmos channel resistance per square at mid-supply, gate at 0 V, bulk at 3.3 V

.lib cornerMOShv.lib mos_tt

* BIAS
Vb b 0 3.3
Vg g 0 0
Vs s 0 1.65
Vd2 d2 0 1.64
Vd10 d10 0 1.64
Vd50 d50 0 1.64

* DEVICES AT 0.3 UM WIDTH
XM2 d2 g s b sg13_hv_pmos w=0.3u l=2u
XM10 d10 g s b sg13_hv_pmos w=0.3u l=10u
XM50 d50 g s b sg13_hv_pmos w=0.3u l=50u

.control
set num_threads=1
op

* FIGURES
let ohm_per_square_l2 = 0.01/i(Vd2)*0.3/2
let ohm_per_square_l10 = 0.01/i(Vd10)*0.3/10
let ohm_per_square_l50 = 0.01/i(Vd50)*0.3/50
let threshold_v = @n.xm50.nsg13_hv_pmos[vth]
let overdrive_v = @n.xm50.nsg13_hv_pmos[vgt]
let length_for_50meg_um = 50e6/ohm_per_square_l50*0.3
echo "ohm_per_square_l2 = $&ohm_per_square_l2"
echo "ohm_per_square_l10 = $&ohm_per_square_l10"
echo "ohm_per_square_l50 = $&ohm_per_square_l50"
echo "threshold_v = $&threshold_v"
echo "overdrive_v = $&overdrive_v"
echo "length_for_50meg_um = $&length_for_50meg_um"
.endc
.end
