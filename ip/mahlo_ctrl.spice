* MAHLO trim search register, generated
* Written by mahlo/ctrl_netlist.py from the stock OpenROAD flow's final netlist (6_final.v),
* its fill and tap cells (6_final.def) and its extracted wire capacitance (6_final.spef).
* Change rtl/mahlo_ctrl.sv or flow/ and run make ctrl-netlist rather than editing this file.
* 120 logic cells, 18 of them flip-flops, and 1084 transistors in all.
.subckt mahlo_ctrl VIN VSS EN TRIM0 TRIM1 TRIM2 CAL CLK RDY CMP ENB DONE CMPON
+ FSB0 FSB1 FSB2 FSB3 FSB4 FSB5 FSB6 FSB7 CSB0 CSB1 CSB2 CSB3

* logic cells
xDONE__DFFE_PN0P_ clknet_1_0__leaf_CLK _008_ net1 VSS VSS VIN VIN DONE sky130_fd_sc_hd__dfrtp_1
x_088_ searching ready_synced VSS VSS VIN VIN _058_ sky130_fd_sc_hd__nand2_1
x_089_ DONE VSS VSS VIN VIN _059_ sky130_fd_sc_hd__inv_1
x_090_ _058_ _059_ TRIM0 EN VSS VSS VIN VIN _060_ sky130_fd_sc_hd__nand4_1
x_091_ code_2_ VSS VSS VIN VIN _061_ sky130_fd_sc_hd__inv_1
x_092_ _060_ _061_ VSS VSS VIN VIN _062_ sky130_fd_sc_hd__nand2_1
x_093_ _062_ VSS VSS VIN VIN _063_ sky130_fd_sc_hd__inv_1
x_095_ code_1_ VSS VSS VIN VIN _065_ sky130_fd_sc_hd__inv_1
x_096_ code_0_ _065_ VSS VSS VIN VIN _066_ sky130_fd_sc_hd__nor2_2
x_097_ _063_ _066_ VSS VSS VIN VIN FSB2 sky130_fd_sc_hd__nand2_1
x_098_ _063_ code_0_ _065_ VSS VSS VIN VIN FSB1 sky130_fd_sc_hd__nand3_2
x_099_ code_0_ code_1_ VSS VSS VIN VIN _067_ sky130_fd_sc_hd__nor2_4
x_100_ _067_ _061_ VSS VSS VIN VIN _068_ sky130_fd_sc_hd__nand2_2
x_101_ _068_ VSS VSS VIN VIN _069_ sky130_fd_sc_hd__inv_2
x_102_ _060_ _069_ VSS VSS VIN VIN FSB0 sky130_fd_sc_hd__nand2_1
x_103_ TRIM1 VSS VSS VIN VIN _070_ sky130_fd_sc_hd__inv_1
x_104_ _058_ EN _059_ VSS VSS VIN VIN _071_ sky130_fd_sc_hd__nand3_1
x_105_ code_3_ VSS VSS VIN VIN _072_ sky130_fd_sc_hd__inv_1
x_106_ _070_ _071_ _072_ VSS VSS VIN VIN _073_ sky130_fd_sc_hd__o21ai_1
x_107_ _073_ VSS VSS VIN VIN _074_ sky130_fd_sc_hd__inv_1
x_108_ TRIM2 VSS VSS VIN VIN _075_ sky130_fd_sc_hd__inv_1
x_109_ _075_ _071_ code_4_ VSS VSS VIN VIN _076_ sky130_fd_sc_hd__o21ai_1
x_110_ _076_ VSS VSS VIN VIN _077_ sky130_fd_sc_hd__inv_1
x_111_ _074_ _077_ VSS VSS VIN VIN CSB2 sky130_fd_sc_hd__nand2_1
x_112_ _073_ _076_ VSS VSS VIN VIN CSB1 sky130_fd_sc_hd__nand2_1
x_113_ _074_ _076_ VSS VSS VIN VIN CSB0 sky130_fd_sc_hd__nand2_1
x_114_ _063_ code_0_ code_1_ VSS VSS VIN VIN FSB3 sky130_fd_sc_hd__nand3_2
x_115_ _058_ VSS VSS VIN VIN CMPON sky130_fd_sc_hd__inv_1
x_116_ _062_ code_0_ _065_ VSS VSS VIN VIN FSB5 sky130_fd_sc_hd__nand3_2
x_117_ _062_ _066_ VSS VSS VIN VIN FSB6 sky130_fd_sc_hd__nand2_1
x_118_ _062_ _067_ VSS VSS VIN VIN FSB4 sky130_fd_sc_hd__nand2_1
x_119_ _062_ code_0_ code_1_ VSS VSS VIN VIN FSB7 sky130_fd_sc_hd__nand3_2
x_120_ _077_ _073_ VSS VSS VIN VIN CSB3 sky130_fd_sc_hd__nand2_1
x_121_ EN RDY VSS VSS VIN VIN _078_ sky130_fd_sc_hd__nand2_1
x_122_ _078_ VSS VSS VIN VIN bias_reset_n sky130_fd_sc_hd__inv_1
x_123_ ready_synced _004_ VSS VSS VIN VIN _079_ sky130_fd_sc_hd__nand2_1
x_124_ settled VSS VSS VIN VIN _080_ sky130_fd_sc_hd__inv_2
x_125_ _079_ _080_ VSS VSS VIN VIN _000_ sky130_fd_sc_hd__nand2_1
x_126_ _080_ ready_synced VSS VSS VIN VIN _081_ sky130_fd_sc_hd__nand2_1
x_127_ searching settled VSS VSS VIN VIN _082_ sky130_fd_sc_hd__nand2_1
x_128_ _081_ _082_ VSS VSS VIN VIN _083_ sky130_fd_sc_hd__nand2_2
x_129_ _080_ _006_ VSS VSS VIN VIN _084_ sky130_fd_sc_hd__nand2_1
x_130_ count_2_ settled VSS VSS VIN VIN _085_ sky130_fd_sc_hd__nand2_1
x_131_ count_3_ _083_ VSS VSS VIN VIN _019_ sky130_fd_sc_hd__nor2_1
x_132_ _083_ _084_ _085_ _019_ VSS VSS VIN VIN _007_ sky130_fd_sc_hd__a31oi_1
x_133_ searching settled _001_ VSS VSS VIN VIN _020_ sky130_fd_sc_hd__nand3_2
x_134_ _020_ VSS VSS VIN VIN _021_ sky130_fd_sc_hd__inv_2
x_135_ _021_ code_0_ VSS VSS VIN VIN _022_ sky130_fd_sc_hd__nand2_1
x_136_ searching cal_previous VSS VSS VIN VIN _023_ sky130_fd_sc_hd__nor2_2
x_137_ _023_ cal_synced VSS VSS VIN VIN _024_ sky130_fd_sc_hd__nand2_2
x_138_ _024_ VSS VSS VIN VIN _025_ sky130_fd_sc_hd__inv_1
x_139_ _022_ _059_ _025_ VSS VSS VIN VIN _008_ sky130_fd_sc_hd__a21oi_1
x_140_ _069_ _072_ VSS VSS VIN VIN _026_ sky130_fd_sc_hd__nand2_1
x_141_ count_2_ CMP VSS VSS VIN VIN _027_ sky130_fd_sc_hd__or2_1
x_142_ count_2_ CMP VSS VSS VIN VIN _028_ sky130_fd_sc_hd__nand2_1
x_143_ count_3_ VSS VSS VIN VIN _029_ sky130_fd_sc_hd__inv_1
x_144_ _028_ _029_ VSS VSS VIN VIN _030_ sky130_fd_sc_hd__nand2_1
x_145_ _021_ _027_ _030_ VSS VSS VIN VIN _031_ sky130_fd_sc_hd__nand3_2
x_146_ _026_ _031_ code_4_ VSS VSS VIN VIN _032_ sky130_fd_sc_hd__o21ai_1
x_147_ _032_ _024_ VSS VSS VIN VIN _009_ sky130_fd_sc_hd__nand2_1
x_148_ _027_ _030_ _066_ VSS VSS VIN VIN _033_ sky130_fd_sc_hd__nand3_1
x_149_ _024_ _020_ VSS VSS VIN VIN _034_ sky130_fd_sc_hd__nand2_1
x_150_ code_0_ _061_ _065_ VSS VSS VIN VIN _035_ sky130_fd_sc_hd__o21ai_0
x_151_ _033_ _034_ _024_ _035_ VSS VSS VIN VIN _036_ sky130_fd_sc_hd__nand4_1
x_152_ _024_ code_1_ _020_ VSS VSS VIN VIN _037_ sky130_fd_sc_hd__nand3_1
x_153_ _036_ _037_ VSS VSS VIN VIN _010_ sky130_fd_sc_hd__nand2_1
x_154_ _027_ _030_ VSS VSS VIN VIN _038_ sky130_fd_sc_hd__nand2_1
x_155_ _038_ _022_ VSS VSS VIN VIN _039_ sky130_fd_sc_hd__nor2_1
x_156_ _024_ code_0_ _021_ VSS VSS VIN VIN _040_ sky130_fd_sc_hd__a21oi_1
x_157_ _067_ _039_ _040_ VSS VSS VIN VIN _011_ sky130_fd_sc_hd__nor3_1
x_158_ _083_ VSS VSS VIN VIN _041_ sky130_fd_sc_hd__inv_1
x_159_ settled ready_synced VSS VSS VIN VIN _042_ sky130_fd_sc_hd__nor2_1
x_160_ _042_ count_0_ VSS VSS VIN VIN _043_ sky130_fd_sc_hd__nand2_1
x_161_ count_0_ _041_ _043_ VSS VSS VIN VIN _012_ sky130_fd_sc_hd__o21ai_0
x_162_ _080_ _002_ VSS VSS VIN VIN _044_ sky130_fd_sc_hd__nand2_1
x_163_ CMP settled VSS VSS VIN VIN _045_ sky130_fd_sc_hd__nand2_1
x_164_ count_2_ _083_ VSS VSS VIN VIN _046_ sky130_fd_sc_hd__nor2_1
x_165_ _083_ _044_ _045_ _046_ VSS VSS VIN VIN _013_ sky130_fd_sc_hd__a31oi_1
x_166_ _069_ code_3_ VSS VSS VIN VIN _047_ sky130_fd_sc_hd__nand2_1
x_167_ _047_ _031_ VSS VSS VIN VIN _048_ sky130_fd_sc_hd__nor2_1
x_168_ code_4_ VSS VSS VIN VIN _049_ sky130_fd_sc_hd__inv_1
x_169_ _049_ _068_ VSS VSS VIN VIN _050_ sky130_fd_sc_hd__nor2_2
x_170_ _050_ _034_ VSS VSS VIN VIN _051_ sky130_fd_sc_hd__nand2_1
x_171_ _051_ _072_ VSS VSS VIN VIN _052_ sky130_fd_sc_hd__nand2_1
x_172_ _052_ _024_ VSS VSS VIN VIN _053_ sky130_fd_sc_hd__nand2_1
x_173_ _048_ _053_ VSS VSS VIN VIN _014_ sky130_fd_sc_hd__nor2_2
x_174_ _021_ _027_ _067_ _030_ VSS VSS VIN VIN _054_ sky130_fd_sc_hd__nand4_1
x_175_ _054_ code_2_ _024_ VSS VSS VIN VIN _055_ sky130_fd_sc_hd__nand3_1
x_176_ _069_ code_3_ _021_ VSS VSS VIN VIN _056_ sky130_fd_sc_hd__nand3_1
x_177_ _055_ _056_ VSS VSS VIN VIN _015_ sky130_fd_sc_hd__nand2_1
x_178_ _022_ searching VSS VSS VIN VIN _057_ sky130_fd_sc_hd__nand2_1
x_179_ _057_ _024_ VSS VSS VIN VIN _016_ sky130_fd_sc_hd__nand2_1
x_180_ _005_ count_4_ _081_ VSS VSS VIN VIN _017_ sky130_fd_sc_hd__mux2_2
x_181_ count_1_ _042_ _083_ _003_ VSS VSS VIN VIN _018_ sky130_fd_sc_hd__a22o_1
x_182_ EN VSS VSS VIN VIN ENB sky130_fd_sc_hd__inv_1
x_183_ count_2_ _001_ VSS VSS VIN VIN _086_ _002_ sky130_fd_sc_hd__ha_1
x_184_ count_0_ count_1_ VSS VSS VIN VIN _001_ _003_ sky130_fd_sc_hd__ha_1
x_185_ count_4_ _087_ VSS VSS VIN VIN _004_ _005_ sky130_fd_sc_hd__ha_1
x_186_ count_3_ _086_ VSS VSS VIN VIN _087_ _006_ sky130_fd_sc_hd__ha_1
xcal_previous__DFF_PN0_ clknet_1_0__leaf_CLK cal_synced net1 VSS VSS VIN VIN cal_previous sky130_fd_sc_hd__dfrtp_1
xcal_stage__DFF_PN0_ clknet_1_0__leaf_CLK CAL net1 VSS VSS VIN VIN cal_stage sky130_fd_sc_hd__dfrtp_1
xcal_synced__DFF_PN0_ clknet_1_0__leaf_CLK cal_stage net1 VSS VSS VIN VIN cal_synced sky130_fd_sc_hd__dfrtp_1
xclkbuf_0_CLK CLK VSS VSS VIN VIN clknet_0_CLK sky130_fd_sc_hd__clkbuf_2
xclkbuf_1_0__f_CLK clknet_0_CLK VSS VSS VIN VIN clknet_1_0__leaf_CLK sky130_fd_sc_hd__clkbuf_2
xclkbuf_1_1__f_CLK clknet_0_CLK VSS VSS VIN VIN clknet_1_1__leaf_CLK sky130_fd_sc_hd__clkbuf_2
xcode_0___DFFE_PN0P_ clknet_1_1__leaf_CLK _011_ net1 VSS VSS VIN VIN code_0_ sky130_fd_sc_hd__dfrtp_1
xcode_1___DFFE_PN0P_ clknet_1_1__leaf_CLK _010_ net1 VSS VSS VIN VIN code_1_ sky130_fd_sc_hd__dfrtp_1
xcode_2___DFFE_PN0P_ clknet_1_1__leaf_CLK _015_ net1 VSS VSS VIN VIN code_2_ sky130_fd_sc_hd__dfrtp_1
xcode_3___DFFE_PN0P_ clknet_1_0__leaf_CLK _014_ net1 VSS VSS VIN VIN code_3_ sky130_fd_sc_hd__dfrtp_1
xcode_4___DFFE_PN1P_ clknet_1_0__leaf_CLK _009_ net1 VSS VSS VIN VIN code_4_ sky130_fd_sc_hd__dfstp_1
xcount_0___DFFE_PN0P_ clknet_1_0__leaf_CLK _012_ net1 VSS VSS VIN VIN count_0_ sky130_fd_sc_hd__dfrtp_1
xcount_1___DFFE_PN0P_ clknet_1_0__leaf_CLK _018_ net1 VSS VSS VIN VIN count_1_ sky130_fd_sc_hd__dfrtp_1
xcount_2___DFFE_PN0P_ clknet_1_1__leaf_CLK _013_ net1 VSS VSS VIN VIN count_2_ sky130_fd_sc_hd__dfrtp_1
xcount_3___DFFE_PN0P_ clknet_1_1__leaf_CLK _007_ net1 VSS VSS VIN VIN count_3_ sky130_fd_sc_hd__dfrtp_1
xcount_4___DFFE_PN0P_ clknet_1_1__leaf_CLK _017_ net1 VSS VSS VIN VIN count_4_ sky130_fd_sc_hd__dfrtp_1
xplace1 bias_reset_n VSS VSS VIN VIN net1 sky130_fd_sc_hd__buf_2
xready_stage__DFF_PN0_ clknet_1_0__leaf_CLK RDY net1 VSS VSS VIN VIN ready_stage sky130_fd_sc_hd__dfrtp_1
xready_synced__DFF_PN0_ clknet_1_0__leaf_CLK ready_stage net1 VSS VSS VIN VIN ready_synced sky130_fd_sc_hd__dfrtp_1
xsearching__DFFE_PN0P_ clknet_1_1__leaf_CLK _016_ net1 VSS VSS VIN VIN searching sky130_fd_sc_hd__dfrtp_1
xsettled__DFF_PN0_ clknet_1_1__leaf_CLK _000_ net1 VSS VSS VIN VIN settled sky130_fd_sc_hd__dfrtp_1

* fill and tap cells
xFILLER_0_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_0_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_0_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_0_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_0_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_0_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_0_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_0_85 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_0_89 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_0_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_0_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_10_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_10_20 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_10_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_10_51 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_10_64 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_10_68 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_10_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_10_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_11_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_11_51 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_11_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_11_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_11_81 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_11_83 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_11_87 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_11_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_11_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_12_10 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_12_18 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_12_26 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_12_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_12_35 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_12_43 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_12_51 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_12_53 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_12_66 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_10 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_18 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_26 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_13_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_13_51 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_13_73 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_13_75 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_13_92 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_14_13 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_21 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_29 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_14_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_14_36 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_44 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_52 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_14_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_14_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_14_81 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_89 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_14_9 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_14_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_14_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_1_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_1_18 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_1_49 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_1_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_1_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_20 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_2_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_2_35 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_2_83 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_2_87 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_2_89 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_2_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_2_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_3_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_3_2 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_3_50 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_3_52 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_3_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_3_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_3_71 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_3_85 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_4_20 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_4_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_4_49 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_4_58 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_4_62 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_4_64 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_4_78 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_4_82 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_4_86 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_4_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_4_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_5_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_5_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_5_20 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_5_22 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_5_33 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_5_37 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_5_4 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_5_42 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_5_50 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_5_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_5_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_5_65 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_5_67 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_5_79 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_5_87 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_5_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_5_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_6_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_6_2 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_6_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_6_53 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_6_57 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_6_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_6_6 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_6_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_6_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_7_11 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_19 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_7_23 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_7_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_36 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_7_43 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_7_45 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_7_49 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_7_56 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_7_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_7_66 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_7_73 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_7_80 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_88 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_7_92 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_8_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_8_10 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_8_18 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_2 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_8_26 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_8_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_8_81 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_89 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_8_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_8_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_9_20 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_9_30 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_9_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_9_43 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_9_49 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_9_53 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_9_57 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_9_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_9_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_9_66 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_9_68 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_9_73 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_81 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_89 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_9_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xTAP_TAPCELL_ROW_0_0 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_0_1 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_0_2 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_10_16 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_10_17 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_11_18 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_12_19 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_12_20 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_13_21 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_14_22 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_14_23 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_14_24 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_1_3 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_2_4 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_2_5 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_3_6 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_4_7 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_4_8 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_5_9 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_6_10 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_6_11 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_7_12 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_8_13 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_8_14 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_9_15 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1

* routed wire capacitance, coupling included, to VSS
cwire_CAL CAL VSS 0.458f
cwire_CLK CLK VSS 4.966f
cwire_CMP CMP VSS 2.695f
cwire_CMPON CMPON VSS 0.601f
cwire_CSB0 CSB0 VSS 0.278f
cwire_CSB1 CSB1 VSS 0.297f
cwire_CSB2 CSB2 VSS 0.514f
cwire_CSB3 CSB3 VSS 0.547f
cwire_DONE DONE VSS 2.017f
cwire_EN EN VSS 1.943f
cwire_ENB ENB VSS 0.349f
cwire_FSB0 FSB0 VSS 0.341f
cwire_FSB1 FSB1 VSS 1.239f
cwire_FSB2 FSB2 VSS 0.887f
cwire_FSB3 FSB3 VSS 0.683f
cwire_FSB4 FSB4 VSS 0.717f
cwire_FSB5 FSB5 VSS 0.514f
cwire_FSB6 FSB6 VSS 0.242f
cwire_FSB7 FSB7 VSS 0.854f
cwire_RDY RDY VSS 1.272f
cwire_TRIM0 TRIM0 VSS 0.829f
cwire_TRIM1 TRIM1 VSS 0.306f
cwire_TRIM2 TRIM2 VSS 0.537f
cwire__000_ _000_ VSS 0.301f
cwire__001_ _001_ VSS 3.843f
cwire__002_ _002_ VSS 0.360f
cwire__003_ _003_ VSS 0.940f
cwire__004_ _004_ VSS 2.218f
cwire__005_ _005_ VSS 0.511f
cwire__006_ _006_ VSS 1.077f
cwire__007_ _007_ VSS 0.306f
cwire__008_ _008_ VSS 0.696f
cwire__009_ _009_ VSS 0.788f
cwire__010_ _010_ VSS 0.505f
cwire__011_ _011_ VSS 0.471f
cwire__012_ _012_ VSS 1.213f
cwire__013_ _013_ VSS 0.525f
cwire__014_ _014_ VSS 0.267f
cwire__015_ _015_ VSS 0.350f
cwire__016_ _016_ VSS 0.551f
cwire__017_ _017_ VSS 1.254f
cwire__018_ _018_ VSS 1.865f
cwire__019_ _019_ VSS 0.181f
cwire__020_ _020_ VSS 2.390f
cwire__021_ _021_ VSS 4.647f
cwire__022_ _022_ VSS 6.936f
cwire__023_ _023_ VSS 0.353f
cwire__024_ _024_ VSS 10.316f
cwire__025_ _025_ VSS 0.553f
cwire__026_ _026_ VSS 0.693f
cwire__027_ _027_ VSS 2.241f
cwire__028_ _028_ VSS 0.250f
cwire__029_ _029_ VSS 0.564f
cwire__030_ _030_ VSS 3.373f
cwire__031_ _031_ VSS 4.424f
cwire__032_ _032_ VSS 0.669f
cwire__033_ _033_ VSS 2.923f
cwire__034_ _034_ VSS 2.317f
cwire__035_ _035_ VSS 0.748f
cwire__036_ _036_ VSS 0.418f
cwire__037_ _037_ VSS 0.155f
cwire__038_ _038_ VSS 0.237f
cwire__039_ _039_ VSS 0.566f
cwire__040_ _040_ VSS 0.552f
cwire__041_ _041_ VSS 0.728f
cwire__042_ _042_ VSS 1.158f
cwire__043_ _043_ VSS 0.237f
cwire__044_ _044_ VSS 0.620f
cwire__045_ _045_ VSS 0.728f
cwire__046_ _046_ VSS 0.201f
cwire__047_ _047_ VSS 1.032f
cwire__048_ _048_ VSS 0.808f
cwire__049_ _049_ VSS 0.305f
cwire__050_ _050_ VSS 0.611f
cwire__051_ _051_ VSS 0.262f
cwire__052_ _052_ VSS 0.423f
cwire__053_ _053_ VSS 1.168f
cwire__054_ _054_ VSS 0.327f
cwire__055_ _055_ VSS 1.262f
cwire__056_ _056_ VSS 0.531f
cwire__057_ _057_ VSS 0.205f
cwire__058_ _058_ VSS 2.527f
cwire__059_ _059_ VSS 1.372f
cwire__060_ _060_ VSS 6.730f
cwire__061_ _061_ VSS 2.848f
cwire__062_ _062_ VSS 4.918f
cwire__063_ _063_ VSS 2.533f
cwire_net1 net1 VSS 18.470f
cwire__065_ _065_ VSS 2.891f
cwire__066_ _066_ VSS 3.319f
cwire__067_ _067_ VSS 5.135f
cwire__068_ _068_ VSS 1.175f
cwire__069_ _069_ VSS 4.118f
cwire__070_ _070_ VSS 0.924f
cwire__071_ _071_ VSS 1.320f
cwire__072_ _072_ VSS 3.121f
cwire__073_ _073_ VSS 1.002f
cwire__074_ _074_ VSS 0.697f
cwire__075_ _075_ VSS 0.097f
cwire__076_ _076_ VSS 2.155f
cwire__077_ _077_ VSS 0.664f
cwire__078_ _078_ VSS 0.232f
cwire__079_ _079_ VSS 0.338f
cwire__080_ _080_ VSS 4.503f
cwire__081_ _081_ VSS 1.400f
cwire__082_ _082_ VSS 0.243f
cwire__083_ _083_ VSS 5.739f
cwire__084_ _084_ VSS 0.456f
cwire__085_ _085_ VSS 0.643f
cwire__086_ _086_ VSS 0.534f
cwire__087_ _087_ VSS 1.995f
cwire_bias_reset_n bias_reset_n VSS 0.084f
cwire_cal_previous cal_previous VSS 0.694f
cwire_cal_stage cal_stage VSS 1.016f
cwire_cal_synced cal_synced VSS 3.309f
cwire_code_0_ code_0_ VSS 8.218f
cwire_code_1_ code_1_ VSS 4.807f
cwire_code_2_ code_2_ VSS 1.516f
cwire_code_3_ code_3_ VSS 2.534f
cwire_code_4_ code_4_ VSS 2.019f
cwire_count_0_ count_0_ VSS 0.844f
cwire_count_1_ count_1_ VSS 0.789f
cwire_count_2_ count_2_ VSS 3.023f
cwire_count_3_ count_3_ VSS 1.463f
cwire_count_4_ count_4_ VSS 1.593f
cwire_ready_stage ready_stage VSS 1.217f
cwire_ready_synced ready_synced VSS 4.495f
cwire_searching searching VSS 4.943f
cwire_settled settled VSS 5.033f
cwire_clknet_0_CLK clknet_0_CLK VSS 3.708f
cwire_clknet_1_0__leaf_CLK clknet_1_0__leaf_CLK VSS 9.286f
cwire_clknet_1_1__leaf_CLK clknet_1_1__leaf_CLK VSS 9.614f
.ends mahlo_ctrl
