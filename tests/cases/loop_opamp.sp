.subckt preamp_opamp VDD VSS VREF INM OUT IBIAS
* INPUT
Cin INM VREF {cin}
* FIRST STAGE
G1 VREF STAGE1 INM VREF {gm1}
R1 STAGE1 VREF {r1}
C1 STAGE1 VREF {c1}
* COUPLING BETWEEN THE STAGES
Cc STAGE1 OUT {cc}
* SECOND STAGE
G2 OUT VREF STAGE1 VREF {gm2}
R2 OUT VREF {r2}
C2 OUT VREF {c2}
* BIAS INPUT
Rbias VDD IBIAS 100k
.ends preamp_opamp
