.subckt preamp_caps INM IN OUT VSS
Ci IN INM {ci}
Cf OUT INM {cf}
.ends preamp_caps
