.subckt preamp VDD VSS IN OUT VREF IBIAS RST
Rbias VDD IBIAS 500k
Bout OUT VSS v = v(VREF, VSS) + (time > 5.6m ? 0.1*sin(2*pi*10k*(time - 5.6m)) : 0)
.ends preamp
