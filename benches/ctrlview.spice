* MAHLO ctrlview: digital view against the cell netlist
.include ../ip/mahlo_ctrl.spice
.include ../ip/mahlo_ctrl_view.spice

* The cell netlist (c_ nets) and its digital view (v_ nets) take the same inputs, each through its own
* 1 kOhm from one source with 1 ns edges. CLK runs at 1 MHz throughout, rising at half microseconds,
* so that every input changes away from its rising edges. The run, in microseconds:
*   0     EN low, TRIM 101, which EN low must ignore
*   2.25  EN high; TRIM steps through 000 to 111 from 3.25, 2 us each, then holds 110
*   5.25  RDY high; the count settles at the rising edge at 38.5 (2 + 32 clocks)
*   20.25 CAL high: the first search, 5 bits of 4 clocks, DONE at 58.5
*   21-90 CMP from a fixed 16-bit LFSR, one bit each microsecond, changing at CLK's falling edges
*   62.25 CAL low, 64.25 CAL high: the second search, DONE at 86.5
*   90.25 EN low, to the end at 94

* supply
vin vin 0 {vdd}

* enable, RDY and CAL
ven_src en_src 0 pwl(0 0 2.25u 0 2.251u {vdd} 90.25u {vdd} 90.251u 0)
ren_cell en_src c_en 1k
ren_view en_src v_en 1k
vrdy_src rdy_src 0 pwl(0 0 5.25u 0 5.251u {vdd})
rrdy_cell rdy_src c_rdy 1k
rrdy_view rdy_src v_rdy 1k
vcal_src cal_src 0 pwl(0 0 20.25u 0 20.251u {vdd} 62.25u {vdd} 62.251u 0 64.25u 0 64.251u {vdd})
rcal_cell cal_src c_cal 1k
rcal_view cal_src v_cal 1k

* static trim: 101, then 000 to 111 every 2 us from 3.25 us, then 110
vtrim0_src trim0_src 0 pwl(0 {vdd} 3.25u {vdd} 3.251u 0 5.25u 0 5.251u {vdd} 7.25u {vdd} 7.251u 0
+ 9.25u 0 9.251u {vdd} 11.25u {vdd} 11.251u 0 13.25u 0 13.251u {vdd} 15.25u {vdd} 15.251u 0
+ 17.25u 0 17.251u {vdd} 19.25u {vdd} 19.251u 0)
rtrim0_cell trim0_src c_trim0 1k
rtrim0_view trim0_src v_trim0 1k
vtrim1_src trim1_src 0 pwl(0 0 7.25u 0 7.251u {vdd} 11.25u {vdd} 11.251u 0 15.25u 0 15.251u {vdd})
rtrim1_cell trim1_src c_trim1 1k
rtrim1_view trim1_src v_trim1 1k
vtrim2_src trim2_src 0 pwl(0 {vdd} 3.25u {vdd} 3.251u 0 11.25u 0 11.251u {vdd})
rtrim2_cell trim2_src c_trim2 1k
rtrim2_view trim2_src v_trim2 1k

* clock, 1 MHz, falling edges at whole microseconds
vclk_src clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk_cell clk_src c_clk 1k
rclk_view clk_src v_clk 1k

* comparator, a fixed pseudo-random pattern from 21 to 90 us
vcmp_src cmp_src 0 pwl(0 0 21u 0 22u 0 22.001u {vdd} 23u {vdd} 23.001u 0 26u 0 26.001u {vdd}
+ 27u {vdd} 27.001u 0 29u 0 29.001u {vdd} 32u {vdd} 32.001u 0 35u 0 35.001u {vdd} 36u {vdd} 36.001u 0
+ 37u 0 37.001u {vdd} 40u {vdd} 40.001u 0 41u 0 41.001u {vdd} 43u {vdd} 43.001u 0 47u 0 47.001u {vdd}
+ 48u {vdd} 48.001u 0 51u 0 51.001u {vdd} 54u {vdd} 54.001u 0 55u 0 55.001u {vdd} 58u {vdd} 58.001u 0
+ 60u 0 60.001u {vdd} 63u {vdd} 63.001u 0 66u 0 66.001u {vdd} 70u {vdd} 70.001u 0 71u 0 71.001u {vdd}
+ 72u {vdd} 72.001u 0 73u 0 73.001u {vdd} 74u {vdd} 74.001u 0 80u 0 80.001u {vdd} 81u {vdd} 81.001u 0
+ 84u 0 84.001u {vdd} 85u {vdd} 85.001u 0 86u 0 86.001u {vdd} 87u {vdd} 87.001u 0 89u 0 89.001u {vdd}
+ 90u {vdd} 90.001u 0)
rcmp_cell cmp_src c_cmp 1k
rcmp_view cmp_src v_cmp 1k

* both registers
xcell vin 0 c_en c_trim0 c_trim1 c_trim2 c_cal c_clk c_rdy c_cmp
+ c_enb c_done c_cmpon c_fsb0 c_fsb1 c_fsb2 c_fsb3 c_fsb4 c_fsb5 c_fsb6 c_fsb7 c_csb0 c_csb1 c_csb2 c_csb3
+ mahlo_ctrl
xview vin 0 v_en v_trim0 v_trim1 v_trim2 v_cal v_clk v_rdy v_cmp
+ v_enb v_done v_cmpon v_fsb0 v_fsb1 v_fsb2 v_fsb3 v_fsb4 v_fsb5 v_fsb6 v_fsb7 v_csb0 v_csb1 v_csb2 v_csb3
+ mahlo_ctrl_view

* integrate by Gear: with trapezoidal steps of 10 ns the cell netlist's dfstp_1 holding code bit 4
* fell to 0 at a clock edge with its D and SET_B high, where Gear or 1 ns steps keep it at 1
.options method=gear

* loads, 3 fF each, about one gate input and its wire
cl_c_enb c_enb 0 3f
cl_c_done c_done 0 3f
cl_c_cmpon c_cmpon 0 3f
cl_c_fsb0 c_fsb0 0 3f
cl_c_fsb1 c_fsb1 0 3f
cl_c_fsb2 c_fsb2 0 3f
cl_c_fsb3 c_fsb3 0 3f
cl_c_fsb4 c_fsb4 0 3f
cl_c_fsb5 c_fsb5 0 3f
cl_c_fsb6 c_fsb6 0 3f
cl_c_fsb7 c_fsb7 0 3f
cl_c_csb0 c_csb0 0 3f
cl_c_csb1 c_csb1 0 3f
cl_c_csb2 c_csb2 0 3f
cl_c_csb3 c_csb3 0 3f
cl_v_enb v_enb 0 3f
cl_v_done v_done 0 3f
cl_v_cmpon v_cmpon 0 3f
cl_v_fsb0 v_fsb0 0 3f
cl_v_fsb1 v_fsb1 0 3f
cl_v_fsb2 v_fsb2 0 3f
cl_v_fsb3 v_fsb3 0 3f
cl_v_fsb4 v_fsb4 0 3f
cl_v_fsb5 v_fsb5 0 3f
cl_v_fsb6 v_fsb6 0 3f
cl_v_fsb7 v_fsb7 0 3f
cl_v_csb0 v_csb0 0 3f
cl_v_csb1 v_csb1 0 3f
cl_v_csb2 v_csb2 0 3f
cl_v_csb3 v_csb3 0 3f

.control
* integrate at ngspice's own truncation tolerance for XSPICE circuits
* With the configuration's xtrtol of 7, which speeds the analog benches, the cell netlist's count_0
* flip-flop fell at a CLK breakpoint at ff_hot before the clock had reached it.
unset xtrtol
save v(vin) v(c_enb) v(c_done) v(c_cmpon) v(c_fsb0) v(c_fsb1) v(c_fsb2) v(c_fsb3) v(c_fsb4) v(c_fsb5)
+ v(c_fsb6) v(c_fsb7) v(c_csb0) v(c_csb1) v(c_csb2) v(c_csb3) v(v_enb) v(v_done) v(v_cmpon) v(v_fsb0)
+ v(v_fsb1) v(v_fsb2) v(v_fsb3) v(v_fsb4) v(v_fsb5) v(v_fsb6) v(v_fsb7) v(v_csb0) v(v_csb1) v(v_csb2)
+ v(v_csb3)
tran 10n 94u

* Read every sample on the linearized run's 10 ns grid, where point 100 k is k us.
linearize
let points = length(v(vin))
echo "ctrlview: $&points points of a 94 us transient"
if points ne 9401
  echo "ctrlview: expected 9401 points"
  print v(vin)[9401]
end

* compare all 15 outputs at every CLK falling edge
let mismatches = 0
let samples = 0
let k = 1
while k <= 93
  let at = 100 * k
  let half = v(vin)[at] / 2
  foreach pin enb done cmpon fsb0 fsb1 fsb2 fsb3 fsb4 fsb5 fsb6 fsb7 csb0 csb1 csb2 csb3
    let cell_high = v(c_$pin)[at] gt half
    let view_high = v(v_$pin)[at] gt half
    if cell_high ne view_high
      let mismatches = mismatches + 1
      echo "ctrlview: $pin differs at $&k us, cell $&cell_high, view $&view_high"
    end
  end
  let samples = samples + 1
  let k = k + 1
end

* read DONE and the code 2 us after each search's DONE, cell then view
* The code is 8 times the low CSB's place plus the low FSB's place, or -1 unless exactly one of each is low.
let codes = vector(4)
let dones = vector(4)
let j = 0
foreach end 60 88
  let at = 100 * $end
  let half = v(vin)[at] / 2
  foreach side c_ v_
    let fine = 0
    let fine_low = 0
    let place = 0
    foreach pin fsb0 fsb1 fsb2 fsb3 fsb4 fsb5 fsb6 fsb7
      if v($side$pin)[at] lt half
        let fine = place
        let fine_low = fine_low + 1
      end
      let place = place + 1
    end
    let coarse = 0
    let coarse_low = 0
    let place = 0
    foreach pin csb0 csb1 csb2 csb3
      if v($side$pin)[at] lt half
        let coarse = place
        let coarse_low = coarse_low + 1
      end
      let place = place + 1
    end
    let codes[j] = 8 * coarse + fine
    if fine_low ne 1 or coarse_low ne 1
      let codes[j] = -1
    end
    foreach pin done
      let dones[j] = v($side$pin)[at] gt half
    end
    let j = j + 1
  end
end
let done_cell = dones[0]
let done_view = dones[1]
let code_cell = codes[0]
let code_view = codes[1]
let done2_cell = dones[2]
let done2_view = dones[3]
let code2_cell = codes[2]
let code2_view = codes[3]
print mismatches samples done_cell done_view code_cell code_view
print done2_cell done2_view code2_cell code2_view
.endc
.end
