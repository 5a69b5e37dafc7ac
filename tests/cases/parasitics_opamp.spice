* hand-written extraction of a small op-amp
.subckt opamp VDD VSS VREF INM OUT IBIAS
X0 OUT STAGE1 VSS VSS sg13_hv_nmos w=10u l=0.45u
X1 ZERO OUT cap_cmim w=6u l=6u
R0 STAGE1 ZERO 1k
Cw0 STAGE1 VSS 2.5e-15
Cw1 STAGE1 OUT 1.5f
Cw2 OUT VSS 10fF
Cw3 xpair_MIRROR STAGE1 0.004p
Cw4 OUT__1 VSS 2f
Cw5 OUT OUT__1 7f
Cw6 xpair_MIRROR
+ VSS 3e-15
Cw7 VDD OUT 0.5f
.ends opamp
