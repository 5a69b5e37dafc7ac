* LVS netlist of preamp_caps for the hand design, with CI50 one 5 nm grid step narrower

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
CI37 INM IN cap_cmim w=13.6u l=13.6u
CI38 INM IN cap_cmim w=13.6u l=13.6u
CI39 INM IN cap_cmim w=13.6u l=13.6u
CI40 INM IN cap_cmim w=13.6u l=13.6u
CI41 INM IN cap_cmim w=13.6u l=13.6u
CI42 INM IN cap_cmim w=13.6u l=13.6u
CI43 INM IN cap_cmim w=13.6u l=13.6u
CI44 INM IN cap_cmim w=13.6u l=13.6u
CI45 INM IN cap_cmim w=13.6u l=13.6u
CI46 INM IN cap_cmim w=13.6u l=13.6u
CI47 INM IN cap_cmim w=13.6u l=13.6u
CI48 INM IN cap_cmim w=13.6u l=13.6u
CI49 INM IN cap_cmim w=13.6u l=13.6u
CI50 INM IN cap_cmim w=13.595u l=13.6u
CI51 INM IN cap_cmim w=13.6u l=13.6u
CI52 INM IN cap_cmim w=13.6u l=13.6u
CI53 INM IN cap_cmim w=13.6u l=13.6u
CI54 INM IN cap_cmim w=13.6u l=13.6u
CI55 INM IN cap_cmim w=13.6u l=13.6u
CI56 INM IN cap_cmim w=13.6u l=13.6u
CI57 INM IN cap_cmim w=13.6u l=13.6u
CI58 INM IN cap_cmim w=13.6u l=13.6u
CI59 INM IN cap_cmim w=13.6u l=13.6u
CI60 INM IN cap_cmim w=13.6u l=13.6u
CI61 INM IN cap_cmim w=13.6u l=13.6u
CI62 INM IN cap_cmim w=13.6u l=13.6u
CI63 INM IN cap_cmim w=13.6u l=13.6u
CI64 INM IN cap_cmim w=13.6u l=13.6u
CI65 INM IN cap_cmim w=13.6u l=13.6u
CI66 INM IN cap_cmim w=13.6u l=13.6u
CI67 INM IN cap_cmim w=13.6u l=13.6u
CI68 INM IN cap_cmim w=13.6u l=13.6u
CI69 INM IN cap_cmim w=13.6u l=13.6u
CI70 INM IN cap_cmim w=13.6u l=13.6u
CI71 INM IN cap_cmim w=13.6u l=13.6u
CI72 INM IN cap_cmim w=13.6u l=13.6u
CI73 INM IN cap_cmim w=13.6u l=13.6u
CI74 INM IN cap_cmim w=13.6u l=13.6u
CI75 INM IN cap_cmim w=13.6u l=13.6u
CI76 INM IN cap_cmim w=13.6u l=13.6u
CI77 INM IN cap_cmim w=13.6u l=13.6u
CI78 INM IN cap_cmim w=13.6u l=13.6u
CI79 INM IN cap_cmim w=13.6u l=13.6u
CI80 INM IN cap_cmim w=13.6u l=13.6u
CI81 INM IN cap_cmim w=13.6u l=13.6u
CI82 INM IN cap_cmim w=13.6u l=13.6u
CI83 INM IN cap_cmim w=13.6u l=13.6u
CI84 INM IN cap_cmim w=13.6u l=13.6u
CI85 INM IN cap_cmim w=13.6u l=13.6u
CI86 INM IN cap_cmim w=13.6u l=13.6u
CI87 INM IN cap_cmim w=13.6u l=13.6u
CI88 INM IN cap_cmim w=13.6u l=13.6u
CI89 INM IN cap_cmim w=13.6u l=13.6u
CI90 INM IN cap_cmim w=13.6u l=13.6u
CI91 INM IN cap_cmim w=13.6u l=13.6u
CI92 INM IN cap_cmim w=13.6u l=13.6u
CI93 INM IN cap_cmim w=13.6u l=13.6u
CI94 INM IN cap_cmim w=13.6u l=13.6u
CI95 INM IN cap_cmim w=13.6u l=13.6u
CI96 INM IN cap_cmim w=13.6u l=13.6u
CI97 INM IN cap_cmim w=13.6u l=13.6u
CI98 INM IN cap_cmim w=13.6u l=13.6u
CI99 INM IN cap_cmim w=13.6u l=13.6u
CI100 INM IN cap_cmim w=13.6u l=13.6u
.ends preamp_caps
