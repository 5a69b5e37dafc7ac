* preamplifier closed-loop gain

.options gmin=1e-18 abstol=1e-18

* SUPPLY AND REFERENCES
* Ground starts at mid-supply and moves onto INM before the sweeps, as in the
* operating point bench, so that the pseudoresistor sits at its true bias.
Vss vss 0 {-vdd/2}
Vdd vdd 0 {vdd/2}
Vref vref 0 0
Vin in 0 0 ac 1
Iibias ibias vss 2u
Vrst rst vss 0
XDUT vdd vss in out vref ibias rst preamp

* LOAD
Cload out vss 10p

.control
set num_threads=1

* GROUND ON INM
op
let shift = v(xdut.inm)
alter @vss[dc] = @vss[dc] - shift
alter @vdd[dc] = @vdd[dc] - shift
alter @vref[dc] = @vref[dc] - shift
alter @vin[dc] = @vin[dc] - shift

* BAND
ac dec 100 1 10meg
let gain_db = vdb(out) - vdb(in)
meas ac gain_2k6_db find gain_db at=2.6k
meas ac gain_5k_db find gain_db at=5k
meas ac gain_8k2_db find gain_db at=8.2k
let corner_db = gain_5k_db - 3
set corner_db = "$&corner_db"
meas ac f_high_hz when gain_db=$corner_db cross=last

* LOW CORNER
* The low corner lies below 1 Hz at tt and fast, so it has a sweep of its own.
ac dec 20 100u 1k
let gain_db = vdb(out) - vdb(in)
meas ac f_low_hz when gain_db=$corner_db cross=1
.endc
.end
