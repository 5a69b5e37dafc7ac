.subckt preamp_pseudo INM OUT RST VDD VSS
Rpseudo INM OUT {rpseudo}
* RESET
* The conductance is (V(RST) - V(VSS))/(vdd rreset), so it is zero with RST on
* VSS and exactly 1/rreset with RST at the supply.
Breset INM OUT I = {1/(vdd*rreset)}*(v(INM) - v(OUT))*(v(RST) - v(VSS))
.ends preamp_pseudo
