* MAHLO loop: Tian probes at FB and CC at every load, and a load kick
.include ../ip/mahlo_view.spice
.include load.spice
.param en0=1 iload=0 kick=10u cmp_on=0

vin vin 0 {vdd}
xdut vin 0 vref ibias en trim0 trim1 trim2 vout cc fbd fba cal clk_loop done cmponl cmponc mahlo_open_view

* comparator enable, from the logic as in the product, or held on by the bench with cmp_on = 1
vcmpon cmpon_src 0 {vdd}
rcmpon_bench cmpon_src cmponc {cmp_on ? 1k : 1e12}
rcmpon_logic cmponl cmponc {cmp_on ? 1e12 : 1m}

* clock held high with the comparator on, low otherwise
* High holds the StrongARM latch in reset, as in half of every search clock, so that no latch sits
* evaluating at the operating point.
vclk_loop clk_loop_src 0 {cmp_on * vdd}
rclk_loop clk_loop_src clk_loop 1k

* small load kick with a 10 ns edge, beside the bench's load sink
ikick vout 0 pwl(0 0 4u 0 4.01u {kick})

* probes, main loop at FB and Miller loop at CC
vprobe_fb fba fbm dc 0 ac 0
iprobe_fb 0 fba dc 0 ac 0
vprobe_cc cc vout dc 0 ac 0
iprobe_cc 0 cc dc 0 ac 0

* main-loop break, closed by default
* The CC runs alter it to 1 MH and 1 F, so the main loop stays closed at DC and is open above 1 mHz.
lbreak fbd fbm 1p
cbreak fba 0 1e-21

* reference held at AC in the CC runs
* A biased comparator couples the divider tap to VREF through its input pair's gate capacitance, and
* VREF's 10 kOhm source lets that signal reach the amplifier: a second outer loop that the break at
* FB does not open. Unheld, the CC return ratio turned by a whole turn with the comparator biased.
chold_vref vref 0 1e-21

* Raise the iteration limit and lower gmin, since the operating point before the kick at 10 uA fell back to a transient at tt.
.options itl1=400 gmin=1e-13

.control
foreach load 0 10u 100u 1m 3m 10m
  alterparam iload = $load
  let step = 10u + 0.05 * $load
  alterparam kick = $&step
  reset

  * main loop at FB, Miller loop closed
  alter vprobe_fb acmag = 1
  ac dec 40 1k 1g
  write loop_{$load}_fb_voltage.raw v(fba) i(vprobe_fb)
  alter vprobe_fb acmag = 0
  alter iprobe_fb acmag = 1
  ac dec 40 1k 1g
  write loop_{$load}_fb_current.raw v(fba) i(vprobe_fb)
  alter iprobe_fb acmag = 0

  * small load kick, whose ringing must decay
  tran 5n 14u
  write loop_{$load}_kick.raw v(vout)

  * Miller loop at CC, main loop open at AC and closed at DC
  alter lbreak = 1e6
  alter cbreak = 1
  alter chold_vref = 1
  alter vprobe_cc acmag = 1
  ac dec 40 1k 1g
  write loop_{$load}_cc_voltage.raw v(cc) i(vprobe_cc)
  alter vprobe_cc acmag = 0
  alter iprobe_cc acmag = 1
  ac dec 40 1k 1g
  write loop_{$load}_cc_current.raw v(cc) i(vprobe_cc)
  alter iprobe_cc acmag = 0
  alter lbreak = 1e-12
  alter cbreak = 1e-21
  alter chold_vref = 1e-21
  destroy all
end
.endc
.end
