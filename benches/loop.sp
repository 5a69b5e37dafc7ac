* preamplifier loop gain by Tian probe

.options gmin=1e-18 abstol=1e-18

* SUPPLY AND REFERENCES
* Ground starts at mid-supply and moves onto INM before the sweeps, as in the
* operating point bench, so that the pseudoresistor sits at its true bias.
Vss vss 0 {-vdd/2}
Vdd vdd 0 {vdd/2}
Vref vref 0 0
Vin in 0 0
Iibias ibias vss 2u
Vrst rst vss 0

* CELLS, JOINED AS IN THE TOP CELL
XOPAMP vdd vss vref inm amp_out ibias preamp_opamp
XCAPS inm in out vss preamp_caps
XPSEUDO inm out rst vdd vss preamp_pseudo

* PROBE AND LOAD
* The probe breaks the loop between the op-amp's OUT pin and the net of the
* load, Cf and the pseudoresistor. Vprobe injects in series, Iprobe into out.
Vprobe out amp_out dc 0 ac 1
Iprobe 0 out dc 0 ac 0
Cload out vss 10p

.control
set num_threads=1

* GROUND ON INM
op
let shift = v(inm)
alter @vss[dc] = @vss[dc] - shift
alter @vdd[dc] = @vdd[dc] - shift
alter @vref[dc] = @vref[dc] - shift
alter @vin[dc] = @vin[dc] - shift
let supply = v(vdd) - v(vss)
set supply = "$&supply"

* RETURN RATIO
* Tv, the voltage return ratio, is -v(amp_out)/v(out) under the series voltage, and Ti, the current return ratio, is the current into amp_out over the current into the load side under the injected current.
ac dec 100 1 100meg
set voltage_plot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1 100meg
let tv = -{$voltage_plot}.v(amp_out)/{$voltage_plot}.v(out)
let ti = i(vprobe)/(1 - i(vprobe))
let t = (tv*ti - 1)/(tv + ti + 2)
let t_db = db(t)
let t_deg = cph(t)*180/pi
meas ac crossover_hz when t_db=0 cross=last
set crossover = "$&crossover_hz"
meas ac phase_deg find t_deg at=$crossover
* The last crossing is the one that falls only while |T| ends the sweep below 1.
* Otherwise pm_deg stays undefined and its print stops the run with an error.
let end_db = t_db[length(t_db) - 1]
if end_db lt 0
  let pm_deg = 180 + phase_deg
else
  echo "|T| is 1 or more at the end of the sweep, so the loop has no phase margin here"
end
print pm_deg

* RESET PATH CLOSED
alter @vrst[dc] = $supply
op
let shift = v(inm)
alter @vss[dc] = @vss[dc] - shift
alter @vdd[dc] = @vdd[dc] - shift
alter @vref[dc] = @vref[dc] - shift
alter @vin[dc] = @vin[dc] - shift
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 100 1 100meg
set voltage_plot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1 100meg
let tv = -{$voltage_plot}.v(amp_out)/{$voltage_plot}.v(out)
let ti = i(vprobe)/(1 - i(vprobe))
let t = (tv*ti - 1)/(tv + ti + 2)
let t_db = db(t)
let t_deg = cph(t)*180/pi
meas ac crossover_reset_hz when t_db=0 cross=last
set crossover = "$&crossover_reset_hz"
meas ac phase_reset_deg find t_deg at=$crossover
let end_db = t_db[length(t_db) - 1]
if end_db lt 0
  let pm_reset_deg = 180 + phase_reset_deg
else
  echo "|T| is 1 or more at the end of the sweep with RST high, so the loop has no phase margin here"
end
print pm_reset_deg
.endc
.end
