.param ramp = 100u
.param release = {ramp + 5.5m}

* INTEGRATION
* We integrate with gear, because the trapezoidal rule rings from step to step
* on the high-impedance INM after the fall. reltol is 1e-4 and abstol 1e-14 A,
* because at their defaults the run stopped on a timestep too small where OUT
* leaves the rail during the power-up, at slow on an earlier design and at fast
* with the extracted cells. A maximum step of 0.5 us in place of 1 us mended
* fast and stopped tt and slow. These settings ran at every corner on the
* schematic and on the extracted cells, about 3 minutes a run on the extracted
* ones. settle.sp tightens reltol for the extracted block.
.options method=gear reltol=1e-4 abstol=1e-14

* SUPPLY AND REFERENCES
* VDD and VSS ramp apart from ground in 100 us, so that IN and the VREF source
* stay at mid-supply and every node starts at 0 V, an operating point that holds
* with no supply. Cref holds VREF near VSS at first, as it would on the chip.
* RST follows VDD and falls in 10 ns at 5.5 ms after the ramp, the shortest
* pulse of rule 2 of the reset path.
* Ground ends at mid-supply, near INM, because the 55 milliohm resistors in the
* cap_cmim units turn INM's distance from ground into a rounding current of
* some pA, which moved OUT by tens of mV after the fall with ground on VSS.
Vss vss 0 pwl(0 0 {ramp} {-vdd/2})
Vdd vdd 0 pwl(0 0 {ramp} {vdd/2})
Vin in 0 0
Vref vref_source 0 0
Rref vref_source vref 500k
Cref vref vss 1.2n
Vrst rst vss pwl(0 0 {ramp} {vdd} {release} {vdd} {release + 10n} 0)

* BIAS SINK
* The sink fades out below 0.2 V, so that it cannot pull IBIAS under VSS while
* VDD is low.
Bibias ibias vss i = 2u*min(1, max(0, v(ibias, vss)/0.2))

* LOAD
Cload out vss 10p

.control
set num_threads=1

* RUN TO 2.5 MS AFTER THE FALL
tran 0.1u 8.1m 0 1u

* FALL OF RST
let index = vector(length(time))
let last = length(time) - 1
let fall_index = vecmax((v(rst, vss) gt v(vdd, vss)/2)*index)
let fall = time[fall_index]
let error = v(out) - v(vref)
let distance = abs(error)

* SETTLE TIME
* The band is left for the last time at the last sample outside it, and we
* interpolate from there to the sample after it. An OUT still outside at the
* end reads the whole 2.5 ms after the fall.
let outside = (time ge fall) and (distance gt 0.05)
let exit_index = vecmax(outside*index)
if vecmax(outside) eq 0
  let settle = fall
else
  if exit_index eq last
    let settle = time[last]
  else
    let next = exit_index + 1
    let slope = (distance[next] - distance[exit_index])/(time[next] - time[exit_index])
    let settle = time[exit_index] + (0.05 - distance[exit_index])/slope
  end
end
let settle_ms = (settle - fall)*1e3
echo "settle_ms = $&settle_ms"

* RINGING
* Peak-to-peak over the last 0.5 ms before the fall and the last 0.5 ms of the
* run, and the step from the fall to 20 us after it.
let before_index = vecmax((time le fall - 0.5m)*index)
let before = error[before_index, fall_index]
let ringing_before_mv = (vecmax(before) - vecmin(before))*1e3
let step_time = fall + 20u
let step_index = vecmax((time le step_time)*index)
let step_next = step_index + 1
let step_slope = (error[step_next] - error[step_index])/(time[step_next] - time[step_index])
let step_error = error[step_index] + (step_time - time[step_index])*step_slope
let fall_step_mv = (step_error - error[fall_index])*1e3
let after_index = vecmax((time le time[last] - 0.5m)*index)
let after = error[after_index, last]
let ringing_after_mv = (vecmax(after) - vecmin(after))*1e3
let final_error_mv = error[last]*1e3
echo "ringing_before_mv = $&ringing_before_mv"
echo "fall_step_mv = $&fall_step_mv"
echo "ringing_after_mv = $&ringing_after_mv"
echo "final_error_mv = $&final_error_mv"
.endc
