.subckt preamp_opamp VDD VSS VREF INM OUT IBIAS
* FIRST STAGE
G1 VSS STAGE1 INM VREF {gm1}
R1 STAGE1 VSS {r1}
C1 STAGE1 VSS {c1}
* COUPLING BETWEEN THE STAGES
Cc STAGE1 OUT {cc}
* SECOND STAGE
G2 OUT VSS STAGE1 VSS {gm2}
R2 OUT VSS {r2}
C2 OUT VSS {c2}
* BIAS INPUT
Rbias VDD IBIAS 100k
.ends preamp_opamp
