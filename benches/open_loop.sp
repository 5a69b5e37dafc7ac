* op-amp open-loop gain under the closed loop's load

.options gmin=1e-18 abstol=1e-18

* SUPPLY AND REFERENCES
* Ground starts at mid-supply and moves onto INM before the sweep, as in the
* loop bench. VREF carries the drive, so that A = V(OUT)/V(VREF) is positive
* at low frequency.
Vss vss 0 {-vdd/2}
Vdd vdd 0 {vdd/2}
Vref vref 0 0 ac 1
Vin in 0 0
Iibias ibias vss 2u
Vrst rst vss 0

* CELLS, JOINED AS IN THE TOP CELL
* OUT sees the 10 pF of the pin table, Cf and the pseudoresistor to INM, which
* the servo holds at AC ground. In the closed loop Cf sees Ci and Cin in series
* instead, which is about 1% less than Cf and 0.03% of the whole load on OUT.
XOPAMP vdd vss vref inm out ibias preamp_opamp
XCAPS inm in out vss preamp_caps
XPSEUDO inm out rst vdd vss preamp_pseudo
Cload out vss 10p

* DC SERVO
* Eservo copies OUT without loading it, and Rservo with Cservo returns it to
* INM, so that INM and OUT sit at the closed loop's operating point. The
* servo's loop gain A/(2 pi f Rservo Cservo) falls below one above about 1 uHz. The gain is taken over the differential input V(VREF) - V(INM), so that
* what is left of the servo at INM does not enter the figures.
Eservo servo 0 out 0 1
Rservo servo inm 1g
Cservo inm 0 1

.control
set num_threads=1

* GROUND ON INM
op
let shift = v(inm)
alter @vss[dc] = @vss[dc] - shift
alter @vdd[dc] = @vdd[dc] - shift
alter @vref[dc] = @vref[dc] - shift
alter @vin[dc] = @vin[dc] - shift

* OPEN-LOOP GAIN
ac dec 100 1 1g
let a = v(out)/(v(vref) - v(inm))
let a_db = db(a)
let a_deg = cph(a)*180/pi
meas ac gain_10_db find a_db at=10

* UNITY-GAIN FREQUENCY
* |A| must start above 1 and fall through 1 exactly once. Otherwise the run
* stops at the print of pm_open_deg, which stays undefined.
let points = length(a_db)
let above = a_db ge 0
let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let falls_once = (crossings eq 1) and (above[0] eq 1)
if falls_once
  meas ac ugf_hz when a_db=0 cross=1
  set ugf = "$&ugf_hz"
  meas ac phase_ugf_deg find a_deg at=$ugf
  let pm_open_deg = 180 + phase_ugf_deg
else
  echo "|A| crosses 1 $&crossings times and does not fall through it once, so the op-amp has no unity-gain frequency here"
end
print pm_open_deg
.endc
.end
