supply_step: 50 uA phase while the rail steps from 1.62 to 1.98 V and back with 1 us edges
.include ../spice/channel.spice
.include dac_off.spice
.include replica.spice
.include drive.spice
.param named=50e-6 low=1.62 high=1.98 edge=1u
.param phase_start=20u step_up=100u step_down=190u phase_end=280u
* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
.option method=gear

* vin that makes five times I1 the named current at this corner
bvinput vin_src 0 v = {named} / 5 * 0.5 / abs(i(vreplica))

* rail ramped from 0 V at power-up, then stepped up and back down inside the phase
vsupply vdd 0 pwl(0 0 10u {low} {step_up} {low} {step_up + edge} {high} {step_down} {high} {step_down + edge} {low})

* the phase control follows the rail, as logic on the same rail would
vphc phc_src 0 pwl(0 0 {phase_start} 0 {phase_start + 2n} {low} {step_up} {low} {step_up + edge} {high} {step_down} {high}
+ {step_down + edge} {low} {phase_end} {low} {phase_end + 2n} 0)
vpha pha_src 0 0

* electrode
vsense ela ela_s 0
rseries ela_s edl 10k
rdl edl elb 1meg
cdl edl elb 100n

* settled current at 1.62 V before the steps, then each step's window from 5 us after its edge
.control
save i(vsense) v(vdd)
tran 50n 290u 0 100n
meas tran settled avg i(vsense) from=50u to=100u
meas tran up_max max i(vsense) from=106u to=190u
meas tran up_min min i(vsense) from=106u to=190u
meas tran down_max max i(vsense) from=196u to=279.5u
meas tran down_min min i(vsense) from=196u to=279.5u
meas tran phase_max max i(vsense) from=40u to=279.5u
meas tran phase_min min i(vsense) from=40u to=279.5u

let up_deviation_pct = 100 * max(abs(up_max / settled - 1), abs(up_min / settled - 1))
let down_deviation_pct = 100 * max(abs(down_max / settled - 1), abs(down_min / settled - 1))
let settled_deviation_pct = max(up_deviation_pct, down_deviation_pct)
let peak_deviation_pct = 100 * max(abs(phase_max / settled - 1), abs(phase_min / settled - 1))
let settled_ua = -1e6 * settled
print settled_ua up_deviation_pct down_deviation_pct settled_deviation_pct peak_deviation_pct
wrdata supply_step.dat i(vsense) v(vdd)
.endc
.end
