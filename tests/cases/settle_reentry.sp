.subckt preamp VDD VSS IN OUT VREF IBIAS RST
Rbias VDD IBIAS 500k
Bout OUT VSS v = v(VREF, VSS) + pwl(time - 5.6m, -1, 0.3, 0, 0.3, 0.3m, 0, 1.1m, 0, 1.2m, -0.1, 1.3m, 0, 1, 0)
.ends preamp
