# Two Ci units more than designs/preamp.toml, so that two of its dummy sites are Ci sites here.

[caps]
unit_side_um = 13.6
cf_units = 1
ci_units = 102
