* MAHLO trim search register, digital view, generated
* Written by mahlo/ctrl_view.py from the register's cell netlist (the subcircuit mahlo_ctrl), one
* XSPICE primitive or a few for each logic cell, with the cell's function from the kit's data sheet.
* Run python3 -m mahlo.ctrl_view after the cell netlist changes rather than editing this file.
*
* The analog benches simulate the register through this view, since its 1,078 transistors made every
* transient five to forty times slower. The view keeps the cell netlist's gates and flip-flops, net
* for net. Inputs are read at half VIN. Each output is VIN or VSS behind 2 kOhm, about the on
* resistance of a size-1 cell, so that a high select follows VIN as the cell's pull-up does. The
* flip-flops start in their reset state, which the cells reach at every start-up while RDY is low,
* so that an operating point with EN high finds the register at code 16 with no search running.
* The view draws no supply current; the cell netlist's leakage is read in the whole-IP run.
* 120 logic cells.
.subckt mahlo_ctrl_view VIN VSS EN TRIM0 TRIM1 TRIM2 CAL CLK RDY CMP
+ ENB DONE CMPON FSB0 FSB1 FSB2 FSB3 FSB4 FSB5 FSB6 FSB7 CSB0 CSB1 CSB2 CSB3

* primitives, 100 ps delays
.model view_sense adc_bridge in_low=0.5 in_high=0.5
.model view_drive dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
.model view_buffer d_buffer rise_delay=100p fall_delay=100p
.model view_inverter d_inverter rise_delay=100p fall_delay=100p
.model view_and d_and rise_delay=100p fall_delay=100p
.model view_nand d_nand rise_delay=100p fall_delay=100p
.model view_or d_or rise_delay=100p fall_delay=100p
.model view_nor d_nor rise_delay=100p fall_delay=100p
.model view_xor d_xor rise_delay=100p fall_delay=100p
.model view_reset_flop d_dff ic=0 clk_delay=100p set_delay=100p reset_delay=100p
.model view_set_flop d_dff ic=1 clk_delay=100p set_delay=100p reset_delay=100p

* inputs, each as a share of VIN
bsense_EN share_EN 0 V = v(EN,VSS) / max(v(VIN,VSS), 0.1)
bsense_TRIM0 share_TRIM0 0 V = v(TRIM0,VSS) / max(v(VIN,VSS), 0.1)
bsense_TRIM1 share_TRIM1 0 V = v(TRIM1,VSS) / max(v(VIN,VSS), 0.1)
bsense_TRIM2 share_TRIM2 0 V = v(TRIM2,VSS) / max(v(VIN,VSS), 0.1)
bsense_CAL share_CAL 0 V = v(CAL,VSS) / max(v(VIN,VSS), 0.1)
bsense_CLK share_CLK 0 V = v(CLK,VSS) / max(v(VIN,VSS), 0.1)
bsense_RDY share_RDY 0 V = v(RDY,VSS) / max(v(VIN,VSS), 0.1)
bsense_CMP share_CMP 0 V = v(CMP,VSS) / max(v(VIN,VSS), 0.1)
asense [share_EN share_TRIM0 share_TRIM1 share_TRIM2 share_CAL share_CLK share_RDY share_CMP] [d_EN d_TRIM0 d_TRIM1 d_TRIM2 d_CAL d_CLK d_RDY d_CMP] view_sense

* logic cells
aDONE__DFFE_PN0P_ d__008_ d_clknet_1_0__leaf_CLK null ~d_net1 d_DONE null view_reset_flop
a_088_ [d_searching d_ready_synced] d__058_ view_nand
a_089_ d_DONE d__059_ view_inverter
a_090_ [d__058_ d__059_ d_TRIM0 d_EN] d__060_ view_nand
a_091_ d_code_2_ d__061_ view_inverter
a_092_ [d__060_ d__061_] d__062_ view_nand
a_093_ d__062_ d__063_ view_inverter
a_095_ d_code_1_ d__065_ view_inverter
a_096_ [d_code_0_ d__065_] d__066_ view_nor
a_097_ [d__063_ d__066_] d_FSB2 view_nand
a_098_ [d__063_ d_code_0_ d__065_] d_FSB1 view_nand
a_099_ [d_code_0_ d_code_1_] d__067_ view_nor
a_100_ [d__067_ d__061_] d__068_ view_nand
a_101_ d__068_ d__069_ view_inverter
a_102_ [d__060_ d__069_] d_FSB0 view_nand
a_103_ d_TRIM1 d__070_ view_inverter
a_104_ [d__058_ d_EN d__059_] d__071_ view_nand
a_105_ d_code_3_ d__072_ view_inverter
a_106__or [d__070_ d__071_] d__106__n view_or
a_106_ [d__106__n d__072_] d__073_ view_nand
a_107_ d__073_ d__074_ view_inverter
a_108_ d_TRIM2 d__075_ view_inverter
a_109__or [d__075_ d__071_] d__109__n view_or
a_109_ [d__109__n d_code_4_] d__076_ view_nand
a_110_ d__076_ d__077_ view_inverter
a_111_ [d__074_ d__077_] d_CSB2 view_nand
a_112_ [d__073_ d__076_] d_CSB1 view_nand
a_113_ [d__074_ d__076_] d_CSB0 view_nand
a_114_ [d__063_ d_code_0_ d_code_1_] d_FSB3 view_nand
a_115_ d__058_ d_CMPON view_inverter
a_116_ [d__062_ d_code_0_ d__065_] d_FSB5 view_nand
a_117_ [d__062_ d__066_] d_FSB6 view_nand
a_118_ [d__062_ d__067_] d_FSB4 view_nand
a_119_ [d__062_ d_code_0_ d_code_1_] d_FSB7 view_nand
a_120_ [d__077_ d__073_] d_CSB3 view_nand
a_121_ [d_EN d_RDY] d__078_ view_nand
a_122_ d__078_ d_bias_reset_n view_inverter
a_123_ [d_ready_synced d__004_] d__079_ view_nand
a_124_ d_settled d__080_ view_inverter
a_125_ [d__079_ d__080_] d__000_ view_nand
a_126_ [d__080_ d_ready_synced] d__081_ view_nand
a_127_ [d_searching d_settled] d__082_ view_nand
a_128_ [d__081_ d__082_] d__083_ view_nand
a_129_ [d__080_ d__006_] d__084_ view_nand
a_130_ [d_count_2_ d_settled] d__085_ view_nand
a_131_ [d_count_3_ d__083_] d__019_ view_nor
a_132__and [d__083_ d__084_ d__085_] d__132__n view_and
a_132_ [d__132__n d__019_] d__007_ view_nor
a_133_ [d_searching d_settled d__001_] d__020_ view_nand
a_134_ d__020_ d__021_ view_inverter
a_135_ [d__021_ d_code_0_] d__022_ view_nand
a_136_ [d_searching d_cal_previous] d__023_ view_nor
a_137_ [d__023_ d_cal_synced] d__024_ view_nand
a_138_ d__024_ d__025_ view_inverter
a_139__and [d__022_ d__059_] d__139__n view_and
a_139_ [d__139__n d__025_] d__008_ view_nor
a_140_ [d__069_ d__072_] d__026_ view_nand
a_141_ [d_count_2_ d_CMP] d__027_ view_or
a_142_ [d_count_2_ d_CMP] d__028_ view_nand
a_143_ d_count_3_ d__029_ view_inverter
a_144_ [d__028_ d__029_] d__030_ view_nand
a_145_ [d__021_ d__027_ d__030_] d__031_ view_nand
a_146__or [d__026_ d__031_] d__146__n view_or
a_146_ [d__146__n d_code_4_] d__032_ view_nand
a_147_ [d__032_ d__024_] d__009_ view_nand
a_148_ [d__027_ d__030_ d__066_] d__033_ view_nand
a_149_ [d__024_ d__020_] d__034_ view_nand
a_150__or [d_code_0_ d__061_] d__150__n view_or
a_150_ [d__150__n d__065_] d__035_ view_nand
a_151_ [d__033_ d__034_ d__024_ d__035_] d__036_ view_nand
a_152_ [d__024_ d_code_1_ d__020_] d__037_ view_nand
a_153_ [d__036_ d__037_] d__010_ view_nand
a_154_ [d__027_ d__030_] d__038_ view_nand
a_155_ [d__038_ d__022_] d__039_ view_nor
a_156__and [d__024_ d_code_0_] d__156__n view_and
a_156_ [d__156__n d__021_] d__040_ view_nor
a_157_ [d__067_ d__039_ d__040_] d__011_ view_nor
a_158_ d__083_ d__041_ view_inverter
a_159_ [d_settled d_ready_synced] d__042_ view_nor
a_160_ [d__042_ d_count_0_] d__043_ view_nand
a_161__or [d_count_0_ d__041_] d__161__n view_or
a_161_ [d__161__n d__043_] d__012_ view_nand
a_162_ [d__080_ d__002_] d__044_ view_nand
a_163_ [d_CMP d_settled] d__045_ view_nand
a_164_ [d_count_2_ d__083_] d__046_ view_nor
a_165__and [d__083_ d__044_ d__045_] d__165__n view_and
a_165_ [d__165__n d__046_] d__013_ view_nor
a_166_ [d__069_ d_code_3_] d__047_ view_nand
a_167_ [d__047_ d__031_] d__048_ view_nor
a_168_ d_code_4_ d__049_ view_inverter
a_169_ [d__049_ d__068_] d__050_ view_nor
a_170_ [d__050_ d__034_] d__051_ view_nand
a_171_ [d__051_ d__072_] d__052_ view_nand
a_172_ [d__052_ d__024_] d__053_ view_nand
a_173_ [d__048_ d__053_] d__014_ view_nor
a_174_ [d__021_ d__027_ d__067_ d__030_] d__054_ view_nand
a_175_ [d__054_ d_code_2_ d__024_] d__055_ view_nand
a_176_ [d__069_ d_code_3_ d__021_] d__056_ view_nand
a_177_ [d__055_ d__056_] d__015_ view_nand
a_178_ [d__022_ d_searching] d__057_ view_nand
a_179_ [d__057_ d__024_] d__016_ view_nand
a_180__and0 [d__005_ ~d__081_] d__180__n0 view_and
a_180__and1 [d_count_4_ d__081_] d__180__n1 view_and
a_180_ [d__180__n0 d__180__n1] d__017_ view_or
a_181__and1 [d_count_1_ d__042_] d__181__n1 view_and
a_181__and2 [d__083_ d__003_] d__181__n2 view_and
a_181_ [d__181__n1 d__181__n2] d__018_ view_or
a_182_ d_EN d_ENB view_inverter
a_183__carry [d_count_2_ d__001_] d__086_ view_and
a_183_ [d_count_2_ d__001_] d__002_ view_xor
a_184__carry [d_count_0_ d_count_1_] d__001_ view_and
a_184_ [d_count_0_ d_count_1_] d__003_ view_xor
a_185__carry [d_count_4_ d__087_] d__004_ view_and
a_185_ [d_count_4_ d__087_] d__005_ view_xor
a_186__carry [d_count_3_ d__086_] d__087_ view_and
a_186_ [d_count_3_ d__086_] d__006_ view_xor
acal_previous__DFF_PN0_ d_cal_synced d_clknet_1_0__leaf_CLK null ~d_net1 d_cal_previous null view_reset_flop
acal_stage__DFF_PN0_ d_CAL d_clknet_1_0__leaf_CLK null ~d_net1 d_cal_stage null view_reset_flop
acal_synced__DFF_PN0_ d_cal_stage d_clknet_1_0__leaf_CLK null ~d_net1 d_cal_synced null view_reset_flop
aclkbuf_0_CLK d_CLK d_clknet_0_CLK view_buffer
aclkbuf_1_0__f_CLK d_clknet_0_CLK d_clknet_1_0__leaf_CLK view_buffer
aclkbuf_1_1__f_CLK d_clknet_0_CLK d_clknet_1_1__leaf_CLK view_buffer
acode_0___DFFE_PN0P_ d__011_ d_clknet_1_1__leaf_CLK null ~d_net1 d_code_0_ null view_reset_flop
acode_1___DFFE_PN0P_ d__010_ d_clknet_1_1__leaf_CLK null ~d_net1 d_code_1_ null view_reset_flop
acode_2___DFFE_PN0P_ d__015_ d_clknet_1_1__leaf_CLK null ~d_net1 d_code_2_ null view_reset_flop
acode_3___DFFE_PN0P_ d__014_ d_clknet_1_0__leaf_CLK null ~d_net1 d_code_3_ null view_reset_flop
acode_4___DFFE_PN1P_ d__009_ d_clknet_1_0__leaf_CLK ~d_net1 null d_code_4_ null view_set_flop
acount_0___DFFE_PN0P_ d__012_ d_clknet_1_0__leaf_CLK null ~d_net1 d_count_0_ null view_reset_flop
acount_1___DFFE_PN0P_ d__018_ d_clknet_1_0__leaf_CLK null ~d_net1 d_count_1_ null view_reset_flop
acount_2___DFFE_PN0P_ d__013_ d_clknet_1_1__leaf_CLK null ~d_net1 d_count_2_ null view_reset_flop
acount_3___DFFE_PN0P_ d__007_ d_clknet_1_1__leaf_CLK null ~d_net1 d_count_3_ null view_reset_flop
acount_4___DFFE_PN0P_ d__017_ d_clknet_1_1__leaf_CLK null ~d_net1 d_count_4_ null view_reset_flop
aplace1 d_bias_reset_n d_net1 view_buffer
aready_stage__DFF_PN0_ d_RDY d_clknet_1_0__leaf_CLK null ~d_net1 d_ready_stage null view_reset_flop
aready_synced__DFF_PN0_ d_ready_stage d_clknet_1_0__leaf_CLK null ~d_net1 d_ready_synced null view_reset_flop
asearching__DFFE_PN0P_ d__016_ d_clknet_1_1__leaf_CLK null ~d_net1 d_searching null view_reset_flop
asettled__DFF_PN0_ d__000_ d_clknet_1_1__leaf_CLK null ~d_net1 d_settled null view_reset_flop

* outputs, VIN or VSS behind 2 kOhm
adrive [d_ENB d_DONE d_CMPON d_FSB0 d_FSB1 d_FSB2 d_FSB3 d_FSB4 d_FSB5 d_FSB6 d_FSB7 d_CSB0 d_CSB1 d_CSB2 d_CSB3] [level_ENB level_DONE level_CMPON level_FSB0 level_FSB1 level_FSB2 level_FSB3 level_FSB4 level_FSB5 level_FSB6 level_FSB7 level_CSB0 level_CSB1 level_CSB2 level_CSB3] view_drive
bdrive_ENB drive_ENB VSS V = v(VIN,VSS) * v(level_ENB)
rdrive_ENB drive_ENB ENB 2k
bdrive_DONE drive_DONE VSS V = v(VIN,VSS) * v(level_DONE)
rdrive_DONE drive_DONE DONE 2k
bdrive_CMPON drive_CMPON VSS V = v(VIN,VSS) * v(level_CMPON)
rdrive_CMPON drive_CMPON CMPON 2k
bdrive_FSB0 drive_FSB0 VSS V = v(VIN,VSS) * v(level_FSB0)
rdrive_FSB0 drive_FSB0 FSB0 2k
bdrive_FSB1 drive_FSB1 VSS V = v(VIN,VSS) * v(level_FSB1)
rdrive_FSB1 drive_FSB1 FSB1 2k
bdrive_FSB2 drive_FSB2 VSS V = v(VIN,VSS) * v(level_FSB2)
rdrive_FSB2 drive_FSB2 FSB2 2k
bdrive_FSB3 drive_FSB3 VSS V = v(VIN,VSS) * v(level_FSB3)
rdrive_FSB3 drive_FSB3 FSB3 2k
bdrive_FSB4 drive_FSB4 VSS V = v(VIN,VSS) * v(level_FSB4)
rdrive_FSB4 drive_FSB4 FSB4 2k
bdrive_FSB5 drive_FSB5 VSS V = v(VIN,VSS) * v(level_FSB5)
rdrive_FSB5 drive_FSB5 FSB5 2k
bdrive_FSB6 drive_FSB6 VSS V = v(VIN,VSS) * v(level_FSB6)
rdrive_FSB6 drive_FSB6 FSB6 2k
bdrive_FSB7 drive_FSB7 VSS V = v(VIN,VSS) * v(level_FSB7)
rdrive_FSB7 drive_FSB7 FSB7 2k
bdrive_CSB0 drive_CSB0 VSS V = v(VIN,VSS) * v(level_CSB0)
rdrive_CSB0 drive_CSB0 CSB0 2k
bdrive_CSB1 drive_CSB1 VSS V = v(VIN,VSS) * v(level_CSB1)
rdrive_CSB1 drive_CSB1 CSB1 2k
bdrive_CSB2 drive_CSB2 VSS V = v(VIN,VSS) * v(level_CSB2)
rdrive_CSB2 drive_CSB2 CSB2 2k
bdrive_CSB3 drive_CSB3 VSS V = v(VIN,VSS) * v(level_CSB3)
rdrive_CSB3 drive_CSB3 CSB3 2k
.ends mahlo_ctrl_view
