* MAHLO dc: accuracy over line and load, and low-supply line deviation
.include ../ip/mahlo_view.spice
.include load.spice
.param en0=1 en_level=0 en_track=1 iload=0

* The 30 points are held one after the other in one transient, 20 us each after a 1 us edge.
* ngspice runs with ngbehavior=hsa, and in that mode a dc analysis solves each point as a new
* operating point from the devices' junction start, which on the extracted core needed gmin
* stepping at nearly every point. The transient starts unpowered and ramps VIN to 1.62 V in 10 us,
* as at start-up, since an operating point at 1.62 V fell back to ngspice's transient operating
* point in some mismatch samples. The first point is held 110 us, and each later step starts from
* the step before.
* Order in time: no load at 1.62, 1.71, 1.80, 1.89 and 1.98 V first, since the load mirror's gate,
* held by leakage alone at no load, does not come back to its no-load point within a hold.
* Then the loads from 10 mA down at 1.98 V, up at 1.89 V, down at 1.80 V, up at 1.71 V and down
* at 1.62 V. The first load is 10 mA, since from no load to 10 uA the mirror's gate charges from
* 0.1 uA alone and was not settled after 20 us. Every other edge is one load step or one line step.
vin vin 0 pwl(0 0 10u 1.62 120u 1.62 121u 1.71 140u 1.71 141u 1.8 160u 1.8 161u 1.89
+ 180u 1.89 181u 1.98 300u 1.98 301u 1.89 400u 1.89 401u 1.8 500u 1.8 501u 1.71 600u 1.71
+ 601u 1.62)
xdut vin 0 vref ibias en trim0 trim1 trim2 vout cal clk done mahlo_view

* load reference, 0 to 10 mA at the sink by steps of a knob
* The load sink mirrors 100:1, so the knob's table gives the load over 100.
vload_knob load_knob 0 pwl(0 0 200u 0 201u 5 220u 5 221u 4 240u 4 241u 3 260u 3 261u 2
+ 280u 2 281u 1 320u 1 321u 2 340u 2 341u 3 360u 3 361u 4 380u 4
+ 381u 5 420u 5 421u 4 440u 4 441u 3 460u 3 461u 2 480u 2 481u 1
+ 520u 1 521u 2 540u 2 541u 3 560u 3 561u 4 580u 4 581u 5 620u 5
+ 621u 4 640u 4 641u 3 660u 3 661u 2 680u 2 681u 1)
bload_ref 0 load_gate i = pwl(v(load_knob), 0, 0, 1, 0.1u, 2, 1u, 3, 10u, 4, 30u, 5, 100u)

.control
* Gear integration, since with the trapezoidal rule VOUT rang by up to 88 uV at the held points.
* The iteration limits stay raised for the operating point, since with the defaults one dc point at ss_cold fell back
* to a transient operating point.
option itl1=400 itl2=400 method=gear
tran 5u 700u 0 1u
* Each point is read at the end of its hold, on the linearized run's 5 us grid: hold n ends at 20 + 4 (n + 1).
linearize v(vout) v(vin) i(vload_sense)
let points = floor((length(v(vout)) - 21) / 4)
echo "dc points: $&points points of one staircase transient, each held 20 us and started from the point before"
if points ne 30
  echo "dc: expected 30 points"
  print v(vout)[141]
end

* place of each point in time, for the order line outside and load inside
compose place values 0 29 28 27 26 25 1 20 21 22 23 24 2 19 18 17 16 15 3 10 11 12 13 14 4 9 8 7 6 5
let vo = vector(30)
let change = vector(30)

* report every point
let k = 0
while k < 30
  let at = 4 * place[k] + 24
  let supply = v(vin)[at]
  let load = i(vload_sense)[at]
  let vo[k] = v(vout)[at]
  let change[k] = abs(v(vout)[at] - v(vout)[at - 1])
  let vk = vo[k]
  echo "point $&supply V, load $&load A: $&vk V"
  let k = k + 1
end
let settle = vecmax(change)
echo "dc settle: $&settle V, the largest change of VOUT over the last 5 us of a hold"

* worst error and line deviation at 10 mA
let error = abs(vo - 1.2) / 1.2 * 100
let vout_error_pct = vecmax(error)
let v162 = vo[5]
let v180 = vo[17]
let line_dev_pct = abs(v162 - v180) / v180 * 100
print vout_error_pct line_dev_pct
let s162 = v(vin)[4 * place[5] + 24]
let s180 = v(vin)[4 * place[17] + 24]
echo "vout at 10 mA: $&v162 V at $&s162 V, $&v180 V at $&s180 V"
.endc
.end
