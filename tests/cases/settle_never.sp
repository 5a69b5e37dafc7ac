.subckt preamp VDD VSS IN OUT VREF IBIAS RST
Rbias VDD IBIAS 500k
Bout OUT VSS v = v(VREF, VSS) + 0.2
.ends preamp
