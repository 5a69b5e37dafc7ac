[caps]
unit_side_um = 13.6
cf_units = 1
ci_units = 100

[devices.m1]
finger_width_um = 20.0
fingers = 40
length_um = 1.0

[devices.m3]
finger_width_um = 5.0
fingers = 4
length_um = 8.0

[devices.m5]
finger_width_um = 5.0
fingers = 40
length_um = 4.0

[devices.m6]
finger_width_um = 20.0
fingers = 2
length_um = 1.0

[devices.m7]
finger_width_um = 5.0
fingers = 30
length_um = 4.0

[devices.m8]
finger_width_um = 5.0
fingers = 2
length_um = 4.0

[compensation]
cc_units = 3
rz_width_um = 1.0
rz_length_um = 23.0

[pseudoresistor]
width_um = 1.0
length_um = 1.0

[reset]
chain_devices = 4
chain_width_um = 0.3
chain_length_um = 50.0
switch_width_um = 0.3
switch_length_um = 0.45
