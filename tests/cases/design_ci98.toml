# Two Ci units fewer than designs/preamp.toml, so that two of its Ci sites are dummy sites here.

[caps]
unit_side_um = 13.6
cf_units = 1
ci_units = 98
