.subckt preamp VDD VSS IN OUT VREF IBIAS RST
Rbias VDD IBIAS 500k
Bout OUT VSS v = v(VREF, VSS) + pwl(time - 5.6m, -1, -0.1, 0, -0.1, 0.1m, 0, 0.6m, 0, 0.7m, 0.3, 1.0m, 0, 1, 0)
.ends preamp
