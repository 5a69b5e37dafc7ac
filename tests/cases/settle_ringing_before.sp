.subckt preamp VDD VSS IN OUT VREF IBIAS RST
Rbias VDD IBIAS 500k
Bout OUT VSS v = v(VREF, VSS) + (v(RST, VSS) > v(VDD, VSS)/2 ? 0.02*sin(2*pi*20k*time) : 0.01)
.ends preamp
