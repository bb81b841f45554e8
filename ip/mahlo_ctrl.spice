* MAHLO trim decoder, generated
* Written by mahlo/ctrl_netlist.py from the stock OpenROAD flow's final netlist (6_final.v),
* its fill and tap cells (6_final.def) and its extracted wire capacitance (6_final.spef).
* Change rtl/mahlo_ctrl.sv or flow/ and run make ctrl-netlist rather than editing this file.
.subckt mahlo_ctrl VIN VSS EN TRIM0 TRIM1 TRIM2 ENB SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7

* logic cells
x_05_ EN VSS VSS VIN VIN ENB sky130_fd_sc_hd__inv_1
x_08_ TRIM0 TRIM2 TRIM1 EN VSS VSS VIN VIN SEL6 sky130_fd_sc_hd__and4b_2
x_10_ TRIM0 TRIM2 TRIM1 EN VSS VSS VIN VIN SELB6 sky130_fd_sc_hd__nand4b_1
x_11_ TRIM1 TRIM2 TRIM0 EN VSS VSS VIN VIN SEL5 sky130_fd_sc_hd__and4b_2
x_12_ TRIM1 TRIM2 TRIM0 EN VSS VSS VIN VIN SELB5 sky130_fd_sc_hd__nand4b_1
x_13_ TRIM0 TRIM1 TRIM2 EN VSS VSS VIN VIN SEL4 sky130_fd_sc_hd__and4bb_2
x_14_ TRIM0 TRIM1 TRIM2 EN VSS VSS VIN VIN SELB4 sky130_fd_sc_hd__nand4bb_1
x_15_ TRIM2 TRIM1 EN TRIM0 VSS VSS VIN VIN SEL3 sky130_fd_sc_hd__and4b_1
x_16_ TRIM2 TRIM1 EN TRIM0 VSS VSS VIN VIN SELB3 sky130_fd_sc_hd__nand4b_1
x_17_ TRIM0 TRIM2 TRIM1 EN VSS VSS VIN VIN SEL2 sky130_fd_sc_hd__and4bb_2
x_18_ TRIM0 TRIM2 TRIM1 EN VSS VSS VIN VIN SELB2 sky130_fd_sc_hd__nand4bb_1
x_19_ TRIM2 TRIM1 EN TRIM0 VSS VSS VIN VIN SEL1 sky130_fd_sc_hd__and4bb_1
x_20_ TRIM2 TRIM1 EN TRIM0 VSS VSS VIN VIN SELB1 sky130_fd_sc_hd__nand4bb_1
x_21_ TRIM0 TRIM2 TRIM1 EN VSS VSS VIN VIN SEL0 sky130_fd_sc_hd__o31ai_1
x_22_ TRIM0 TRIM2 TRIM1 EN VSS VSS VIN VIN SELB0 sky130_fd_sc_hd__o31a_1
x_23_ EN TRIM0 TRIM2 TRIM1 VSS VSS VIN VIN SEL7 sky130_fd_sc_hd__and4_1
x_24_ EN TRIM0 TRIM2 TRIM1 VSS VSS VIN VIN SELB7 sky130_fd_sc_hd__nand4_1

* fill and tap cells
xFILLER_0_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_0_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_0_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_0_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_0_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_0_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_0_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_0_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_0_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_0_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_0_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_0_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_0_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_0_85 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_0_89 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_0_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_0_95 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_10_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_10_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_10_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_63 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_71 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_79 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_87 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_10_89 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_10_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_10_95 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_11_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_32 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_40 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_48 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_56 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_11_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_85 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_12_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_12_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_12_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_12_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_12_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_12_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_12_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_12_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_12_63 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_12_71 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_12_79 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_12_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_12_87 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_12_89 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_12_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_12_95 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_13_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_32 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_40 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_48 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_56 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_13_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_85 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_13_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_14_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_14_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_14_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_63 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_71 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_79 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_14_87 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_14_89 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_14_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_14_95 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_15_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_15_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_15_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_15_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_15_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_15_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_15_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_15_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_15_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_15_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_15_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_15_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_15_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_15_85 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_15_89 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_15_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_15_95 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_1_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_32 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_40 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_48 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_56 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_1_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_85 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_2_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_2_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_2_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_63 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_71 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_79 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_87 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_2_89 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_2_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_2_95 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_3_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_32 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_40 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_48 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_56 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_3_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_85 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_4_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_4_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_4_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_63 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_71 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_79 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_87 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_4_89 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_4_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_4_95 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_5_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_5_14 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_5_22 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_5_30 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_5_34 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_5_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_5_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_5_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_5_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_5_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_5_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_5_93 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_6_22 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_6_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_6_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_6_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_6_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_6_63 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_6_71 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_6_79 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_6_9 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_6_96 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_7_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_7_13 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_21 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_29 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_37 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_45 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_53 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_7_57 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_7_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_7_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_7_85 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_7_89 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_8_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_8_14 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_22 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_63 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_71 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_79 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_8_91 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_8_95 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_9_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_32 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_9_43 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_9_53 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_9_57 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_9_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_9_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_92 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_9_96 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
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
xTAP_TAPCELL_ROW_15_24 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_15_25 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_15_26 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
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
cwire_EN EN VSS 16.064f
cwire_ENB ENB VSS 0.265f
cwire_SEL0 SEL0 VSS 0.819f
cwire_SEL1 SEL1 VSS 1.713f
cwire_SEL2 SEL2 VSS 0.618f
cwire_SEL3 SEL3 VSS 1.906f
cwire_SEL4 SEL4 VSS 0.585f
cwire_SEL5 SEL5 VSS 2.133f
cwire_SEL6 SEL6 VSS 1.757f
cwire_SEL7 SEL7 VSS 0.494f
cwire_SELB0 SELB0 VSS 1.693f
cwire_SELB1 SELB1 VSS 0.587f
cwire_SELB2 SELB2 VSS 0.908f
cwire_SELB3 SELB3 VSS 1.600f
cwire_SELB4 SELB4 VSS 1.514f
cwire_SELB5 SELB5 VSS 0.493f
cwire_SELB6 SELB6 VSS 0.855f
cwire_SELB7 SELB7 VSS 0.447f
cwire_TRIM0 TRIM0 VSS 18.371f
cwire_TRIM1 TRIM1 VSS 16.701f
cwire_TRIM2 TRIM2 VSS 17.297f
.ends mahlo_ctrl
