# The hand-sized design of the hand-sizing note, kept for tests whose figures are worked out by hand for it.

[caps]
unit_side_um = 13.6
cf_units = 1
ci_units = 100

# M1 and M2, the PMOS input pair
[devices.m1]
finger_width_um = 20.0
fingers = 40
length_um = 1.0

# M3 and M4, the NMOS mirror
[devices.m3]
finger_width_um = 5.0
fingers = 4
length_um = 8.0

# Tail, 20 times M8
[devices.m5]
finger_width_um = 5.0
fingers = 40
length_um = 4.0

# Second stage
[devices.m6]
finger_width_um = 20.0
fingers = 2
length_um = 1.0

# Second-stage current source, 15 times M8
[devices.m7]
finger_width_um = 5.0
fingers = 30
length_um = 4.0

# Diode that carries IBIAS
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

# Reset path: a chain from OUT with its gates on VSS, always on, and an NMOS switch to INM on RST
[reset]
chain_devices = 4
chain_width_um = 0.3
chain_length_um = 50.0
switch_width_um = 0.3
switch_length_um = 0.45
