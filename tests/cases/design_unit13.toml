# The counts of designs/preamp.toml on 13 um units, which no array drawn from it has.

[caps]
unit_side_um = 13.0
cf_units = 1
ci_units = 100
