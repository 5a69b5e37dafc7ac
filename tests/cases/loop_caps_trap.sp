.subckt preamp_caps INM IN OUT VSS
Ci IN INM {ci}
Cf OUT INM {cf}
* TRAP
Rtrap OUT TRAP1 {rtrap}
Ltrap TRAP1 TRAP2 {ltrap}
Ctrap TRAP2 VSS {ctrap}
.ends preamp_caps
