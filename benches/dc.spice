* MAHLO dc: accuracy over line and load, and low-supply line deviation
.include ../ip/mahlo.spice
.include load.spice
.param en0=1 en_level=0 en_track=1 iload=0

vin vin 0 dc 1.8
xdut vin 0 vref ibias en trim0 trim1 trim2 vout mahlo

* load reference, 0 to 10 mA at the sink by steps of a knob
* The load sink mirrors 100:1, so the knob's table gives the load over 100.
vload_knob load_knob 0 dc 0
bload_ref 0 load_gate i = pwl(v(load_knob), 0, 0, 1, 0.1u, 2, 1u, 3, 10u, 4, 30u, 5, 100u)

.control
* Sweep line outside and load inside as one dc analysis.
* Each point starts from the one before, and ngspice steps gmin where Newton alone does not converge.
* The iteration limits are raised because with the defaults one point at ss_cold fell back to a transient operating point.
option itl1=400 itl2=400
dc vload_knob 0 5 1 vin 1.62 1.98 0.09
let points = length(v(vout))
echo "dc points: $&points operating points of one dc analysis, each started from the point before"
if points ne 30
  echo "dc: expected 30 points"
  print v(vout)[30]
end

* report every point
let k = 0
while k < 30
  let supply = v(vin)[k]
  let load = i(vload_sense)[k]
  let vo = v(vout)[k]
  echo "point $&supply V, load $&load A: $&vo V"
  let k = k + 1
end

* worst error and line deviation at 10 mA
let error = abs(v(vout) - 1.2) / 1.2 * 100
let vout_error_pct = vecmax(error)
let v162 = v(vout)[5]
let v180 = v(vout)[17]
let line_dev_pct = abs(v162 - v180) / v180 * 100
print vout_error_pct line_dev_pct
let s162 = v(vin)[5]
let s180 = v(vin)[17]
echo "vout at 10 mA: $&v162 V at $&s162 V, $&v180 V at $&s180 V"
.endc
.end
