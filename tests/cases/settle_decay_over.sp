.subckt preamp VDD VSS IN OUT VREF IBIAS RST
Rbias VDD IBIAS 500k
Bout OUT VSS v = v(VREF, VSS) - 0.5*exp(-max(0, time - 5.6m)/0.442977m)
.ends preamp
