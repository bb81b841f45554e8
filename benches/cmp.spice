* MAHLO cmp: comparator offset, kickback, delay and supply current
.include ../ip/mahlo_cmp.spice

* Run 1 ramps INP slowly across INN for the trip point and the currents. Run 2 holds INP at that trip
* point for the kickback, then steps it 0.5 mV either side for the delay.
.param vref=0.9 span=8m trip=0 overdrive=0

* supplies, the comparator's own and one for its load
vin vin 0 {vdd}
vlogic vlogic 0 {vdd}

* bias, one 5 uA diode of the bias block's unit size
iref 0 nb 5u
xref nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference, 0.9 V behind 10 kOhm
vref_src inn_src 0 {vref}
rref inn_src inn 10k

* divider tap, behind 11 kOhm: a slow ramp, then the trip point and 0.5 mV steps
vinp_ramp inp_ramp 0 pwl(0 {vref-span/2} 30u {vref-span/2} 230u {vref+span/2})
vinp_step inp_src inp_ramp pwl(0 {trip} 20.2u {trip} 20.201u {trip-overdrive} 24.2u {trip-overdrive}
+ 24.201u {trip+overdrive} 28.2u {trip+overdrive} 28.201u {trip-overdrive})
rinp inp_src inp 11k

* clock, 1 MHz, falling edges at whole microseconds, 1 kOhm and 1 ns edges
vclk_src clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 1k

* ON from 10 us, 1 kOhm and 1 ns edges
von_src on_src 0 pwl(0 0 10u 0 10.001u {vdd})
ron on_src on 1k

xdut vin 0 inp inn nb on clk out mahlo_cmp

* integrate by Gear: trapezoidal steps of a few ns let the latch land in the wrong state
.options method=gear

* load, the trim logic's flip-flop sampling OUT at CLK's rising edge
xff clk out 0 0 vlogic vlogic q sky130_fd_sc_hd__dfxtp_1
cw_out out 0 10f $ estimated wire to the logic, as cw_cmp in ip/mahlo.spice

.control
save v(vin) v(inp) v(inn) v(inp_src) v(inn_src) v(out) v(clk) v(q) i(vin)

* Run 1: trip point and currents
tran 20n 232u
meas tran vsup find v(vin) at=1u
let half = vsup/2
meas tran off_avg avg i(vin) from=2u to=9u
meas tran on_avg avg i(vin) from=20u to=30u
meas tran out_off max v(out) from=2u to=9u
meas tran t_trip when v(out)=$&half rise=1 td=30u
meas tran vinp_trip find v(inp_src) when v(out)=$&half rise=1 td=30u
meas tran vinn_trip find v(inn_src) when v(out)=$&half rise=1 td=30u
let off_current_na = -off_avg*1e9
let on_current_ua = -on_avg*1e6
let offset_v = vinp_trip - vinn_trip
let offset_mv = offset_v*1e3
let out_off_mv = out_off*1e3
print off_current_na on_current_ua out_off_mv offset_mv

* Run 2: kickback at the trip point, then the delay with 0.5 mV of overdrive
alterparam span=0
alterparam trip=$&offset_v
alterparam overdrive=0.5m
reset
tran 1n 34u
meas tran vsup2 find v(vin) at=1u
let half2 = vsup2/2
meas tran inp_hi max v(inp) from=14u to=20u
meas tran inp_lo min v(inp) from=14u to=20u
meas tran inp_rest avg v(inp_src) from=14u to=20u
let kick_up = inp_hi - inp_rest
let kick_down = inp_rest - inp_lo
let kickback_mv = 1e3*kick_up
if kick_down > kick_up
  let kickback_mv = 1e3*kick_down
end
* Look for OUT's edge only from CLK's falling edge on: an OUT that moves early finds no edge and fails.
meas tran delay_rise trig v(clk) val=$&half2 fall=1 td=24.5u targ v(out) val=$&half2 rise=1 td=25u
meas tran delay_fall trig v(clk) val=$&half2 fall=1 td=28.5u targ v(out) val=$&half2 fall=1 td=29u
let delay_ns = 1e9*delay_rise
if delay_fall > delay_rise
  let delay_ns = 1e9*delay_fall
end

* check the hold: OUT's largest move across the rising edges after each decision
meas tran out_high_min min v(out) from=25.4u to=25.7u
meas tran out_low_max max v(out) from=29.4u to=29.7u
let hold_move_mv = 1e3*(vsup2 - out_high_min)
if out_low_max > vsup2 - out_high_min
  let hold_move_mv = 1e3*out_low_max
end

* check what the flip-flop sampled after each decision
meas tran q_after_rise find v(q) at=25.9u
meas tran q_after_fall find v(q) at=29.9u
let sampled_wrong = 0
if q_after_rise < half2
  let sampled_wrong = sampled_wrong + 1
end
if q_after_fall > half2
  let sampled_wrong = sampled_wrong + 1
end
print kickback_mv delay_ns hold_move_mv sampled_wrong
.endc
.end
