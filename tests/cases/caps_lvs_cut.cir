* LVS netlist of preamp_caps for the hand design, cut off in the middle of a line

.subckt preamp_caps INM IN OUT VSS
* DEVICES
CF1 INM OUT cap_cmim w=13.6u l=13.6u
CI1 INM IN cap_cmim w=13.6u l=13.6u
CI2 INM IN cap_cmim w=13.6u l=13.6u
CI3 INM IN cap_cmim w=13.6u l=13.6u
CI4 INM IN cap_cmim w=13.6u l=13.6u
CI5 INM IN cap_cmim w=13.6u l=13.6u
CI6 INM IN cap_cmim w=13.6u l=13.6u
CI7 INM IN cap_cmim w=13.6u l=13.6u
CI8 INM IN cap_cmim w=13.6u l=13.6u
CI9 INM IN cap_cmim w=13.6u l=13.6u
CI10 INM IN cap_cmim w=13.6u l=13.6u
CI11 INM IN cap_cmim w=13.6u l=13.6u
CI12 INM IN cap_cmim w=13.6u l=13.6u
CI13 INM IN cap_cmim w=13.6u l=13.6u
CI14 INM IN cap_cmim w=13.6u l=13.6u
CI15 INM IN cap_cmim w=13.6u l=13.6u
CI16 INM IN cap_cmim w=13.6u l=13.6u
CI17 INM IN cap_cmim w=13.6u l=13.6u
CI18 INM IN cap_cmim w=13.6u l=13.6u
CI19 INM IN cap_cmim w=13.6u l=13.6u
CI20 INM IN cap_cmim w=13.6u l=13.6u
CI21 INM IN cap_cmim w=13.6u l=13.6u
CI22 INM IN cap_cmim w=13.6u l=13.6u
CI23 INM IN cap_cmim w=13.6u l=13.6u
CI24 INM IN cap_cmim w=13.6u l=13.6u
CI25 INM IN cap_cmim w=13.6u l=13.6u
CI26 INM IN cap_cmim w=13.6u l=13.6u
CI27 INM IN cap_cmim w=13.6u l=13.6u
CI28 INM IN cap_cmim w=13.6u l=13.6u
CI29 INM IN cap_cmim w=13.6u l=13.6u
CI30 INM IN cap_cmim w=13.6u l=13.6u
CI31 INM IN cap_cmim w=13.6u l=13.6u
CI32 INM IN cap_cmim w=13.6u l=13.6u
CI33 INM IN cap_cmim w=13.6u l=13.6u
CI34 INM IN cap_cmim w=13.6u l=13.6u
CI35 INM IN cap_cmim w=13.6u l=13.6u
CI36 INM IN cap_cmim w=13.6u l=13.6u
CI38 INM