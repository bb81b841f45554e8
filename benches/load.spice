* MAHLO bench surroundings

* defaults, overridden by a bench's own .param lines after the include
.param iload=10m iload_step=0 t_step=1 t_edge=1u t_back=2 cpll=50p
.param t_en=1u t_ibias=0 ib0=1u trim0=0 trim1=0 trim2=0 en0=0 en_level={vdd} en_ramp=0 t_en_ramp=1n
.param t_en_off=3 t_en_on=4 en_track=0

* reference, 0.9 V behind 10 kOhm
vref_src vref_src 0 dc 0.9 ac 0
rref vref_src vref 10k

* bias current, 1 uA with 100 MOhm beside it
ibias_src 0 ibias pwl(0 {ib0} {t_ibias+1n} {ib0} {t_ibias+1u} 1u)
ribias ibias 0 100meg

* enable and trim drivers, 1 kOhm and 1 ns edges
* en_track = 1 lets EN follow VIN, for benches that sweep the supply
een_base en_base 0 vin 0 {en_track}
ven_src en_src en_base pwl(0 {en0*en_level*(1-en_ramp)} {t_en_ramp} {en0*en_level} {t_en} {en0*en_level} {t_en+1n} {en_level}
+ {t_en_off} {en_level} {t_en_off+1n} 0 {t_en_on} 0 {t_en_on+1n} {en_level})
ren en_src en 1k
vtrim0_src trim0_src 0 {trim0*en_level}
rtrim0 trim0_src trim0 1k
vtrim1_src trim1_src 0 {trim1*en_level}
rtrim1 trim1_src trim1 1k
vtrim2_src trim2_src 0 {trim2*en_level}
rtrim2 trim2_src trim2 1k

* load sink, nfet_01v8 L = 1 um mirrored 100:1 from a bench current with real edges
iload_ref 0 load_gate pwl(0 {iload/100} {t_step} {iload/100} {t_step+t_edge} {(iload+iload_step)/100}
+ {t_back} {(iload+iload_step)/100} {t_back+t_edge} {iload/100})
xload_ref load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_sink vout load_gate load_src 0 sky130_fd_pr__nfet_01v8 W=1000 L=1 nf=100 ad=145 as=147.9 pd=1058 ps=1079
vload_sense load_src 0 0

* lumped PLL load, 50 pF of decoupling behind 2 Ohm of grid
rpll vout pll_mid 2
cpll pll_mid 0 {cpll}

* search pins, held low unless a bench raises cal_level and clk_level
* CAL rises at t_cal and CLK runs at f_clk from t_clk, both through 1 kOhm with 1 ns edges.
* A held clock gets a 10 s period, since the edges of a pulse of no height still cut the time step.
.param cal_level=0 t_cal=1 clk_level=0 t_clk=0 f_clk=1meg
.param clk_period={clk_level > 0 ? 1/f_clk : 10}
vcal_src cal_src 0 pwl(0 0 {t_cal} 0 {t_cal+1n} {cal_level})
rcal cal_src cal 1k
vclk_src clk_src 0 pulse(0 {clk_level} {t_clk} 1n 1n {clk_period/2-1n} {clk_period})
rclk clk_src clk 1k
