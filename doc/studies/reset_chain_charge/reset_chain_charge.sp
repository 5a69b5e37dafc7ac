* 50 Mohm hv pmos at 0.3 um width and a short switch, gate capacitance and channel charge

.lib cornerMOShv.lib mos_tt

* BIAS
Vb b 0 3.3
Vg g 0 pwl(0 0 1u 0 2u 3.3)
Vswitch_g switch_g 0 pwl(0 0 1u 0 2u 3.3)
Vs s 0 1.65
Vd d 0 1.64
Vswitch_s switch_s 0 1.65
Vswitch_d switch_d 0 1.64

* DEVICES
XM1 d g s b sg13_hv_pmos w=0.3u l=210u
XM2 switch_d switch_g switch_s b sg13_hv_pmos w=0.3u l=0.4u

.control
set num_threads=1
op

* ON STATE
let resistance_mohm = 0.01/i(Vd)*1e-6
let cgg_ff = @n.xm1.nsg13_hv_pmos[cgg]*1e15
let gate_area_um2 = 0.3*210
let overdrive_v = @n.xm1.nsg13_hv_pmos[vgt]
let switch_resistance_kohm = 0.01/i(Vswitch_d)*1e-3
echo "resistance_mohm = $&resistance_mohm"
echo "cgg_ff = $&cgg_ff"
echo "gate_area_um2 = $&gate_area_um2"
echo "overdrive_v = $&overdrive_v"
echo "switch_resistance_kohm = $&switch_resistance_kohm"

* GATE RISES TO 3.3 V
tran 2n 3u
let chain_charge = integ(i(Vs)+i(Vd))
* The gate charge also holds the depletion charge that returns through the well.
let gate_charge = integ(-i(Vg))
let switch_charge = integ(i(Vswitch_s)+i(Vswitch_d))
meas tran channel_charge find chain_charge at=3u
meas tran total_gate_charge find gate_charge at=3u
meas tran switch_channel_charge find switch_charge at=3u

* CHARGE AND OUT STEP ON 0.28 PF
let channel_charge_fc = channel_charge*1e15
let gate_charge_fc = total_gate_charge*1e15
let out_step_half_mv = 0.5*channel_charge/0.28e-12*1e3
let switch_charge_fc = switch_channel_charge*1e15
let switch_out_step_mv = switch_channel_charge/0.28e-12*1e3
echo "channel_charge_fc = $&channel_charge_fc"
echo "gate_charge_fc = $&gate_charge_fc"
echo "out_step_half_mv = $&out_step_half_mv"
echo "switch_charge_fc = $&switch_charge_fc"
echo "switch_out_step_mv = $&switch_out_step_mv"
.endc
.end
