.subckt preamp VDD VSS IN OUT VREF IBIAS
Rbias VDD IBIAS 500k
Bout OUT VSS v = v(VREF, VSS)
.ends preamp
