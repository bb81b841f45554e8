* MAHLO trim decoder, generated
* Written by mahlo/ctrl_netlist.py from the stock OpenROAD flow's final netlist (6_final.v),
* its fill and tap cells (6_final.def) and its extracted wire capacitance (6_final.spef).
* Change rtl/mahlo_ctrl.sv or flow/ and run make ctrl-netlist rather than editing this file.
.subckt mahlo_ctrl VIN VSS EN TRIM0 TRIM1 TRIM2 ENB SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7

* logic cells
x_14_ EN VSS VSS VIN VIN ENB sky130_fd_sc_hd__inv_1
x_16_ TRIM2 VSS VSS VIN VIN _01_ sky130_fd_sc_hd__inv_1
x_17_ TRIM0 VSS VSS VIN VIN _02_ sky130_fd_sc_hd__inv_1
x_18_ _02_ EN TRIM1 VSS VSS VIN VIN _03_ sky130_fd_sc_hd__nand3_1
x_19_ _01_ _03_ VSS VSS VIN VIN SEL6 sky130_fd_sc_hd__nor2_1
x_20_ EN TRIM1 VSS VSS VIN VIN _04_ sky130_fd_sc_hd__nand2_1
x_21_ _04_ VSS VSS VIN VIN _05_ sky130_fd_sc_hd__inv_1
x_22_ _05_ _02_ TRIM2 VSS VSS VIN VIN SELB6 sky130_fd_sc_hd__nand3_1
x_23_ TRIM1 VSS VSS VIN VIN _06_ sky130_fd_sc_hd__inv_1
x_24_ _06_ EN TRIM0 VSS VSS VIN VIN _07_ sky130_fd_sc_hd__nand3_1
x_25_ _01_ _07_ VSS VSS VIN VIN SEL5 sky130_fd_sc_hd__nor2_1
x_26_ EN TRIM0 VSS VSS VIN VIN _08_ sky130_fd_sc_hd__nand2_2
x_27_ _08_ VSS VSS VIN VIN _09_ sky130_fd_sc_hd__inv_1
x_28_ _09_ TRIM2 _06_ VSS VSS VIN VIN SELB5 sky130_fd_sc_hd__nand3_1
x_29_ EN TRIM2 VSS VSS VIN VIN _10_ sky130_fd_sc_hd__nand2_1
x_30_ _04_ _08_ VSS VSS VIN VIN _11_ sky130_fd_sc_hd__nand2_1
x_31_ _10_ _11_ VSS VSS VIN VIN SEL4 sky130_fd_sc_hd__nor2_1
x_32_ _10_ VSS VSS VIN VIN _12_ sky130_fd_sc_hd__inv_1
x_33_ _12_ _04_ _08_ VSS VSS VIN VIN SELB4 sky130_fd_sc_hd__nand3_1
x_34_ EN TRIM0 TRIM1 VSS VSS VIN VIN _13_ sky130_fd_sc_hd__nand3_1
x_35_ TRIM2 _13_ VSS VSS VIN VIN SEL3 sky130_fd_sc_hd__nor2_1
x_36_ _09_ _01_ TRIM1 VSS VSS VIN VIN SELB3 sky130_fd_sc_hd__nand3_1
x_37_ TRIM2 _03_ VSS VSS VIN VIN SEL2 sky130_fd_sc_hd__nor2_1
x_38_ _05_ _02_ _01_ VSS VSS VIN VIN SELB2 sky130_fd_sc_hd__nand3_1
x_39_ TRIM2 _07_ VSS VSS VIN VIN SEL1 sky130_fd_sc_hd__nor2_1
x_40_ _09_ _01_ _06_ VSS VSS VIN VIN SELB1 sky130_fd_sc_hd__nand3_1
x_41_ _12_ _11_ VSS VSS VIN VIN SEL0 sky130_fd_sc_hd__nor2_1
x_42_ _04_ _08_ _10_ VSS VSS VIN VIN SELB0 sky130_fd_sc_hd__nand3_1
x_43_ _01_ _13_ VSS VSS VIN VIN SEL7 sky130_fd_sc_hd__nor2_1
x_44_ _09_ TRIM2 TRIM1 VSS VSS VIN VIN SELB7 sky130_fd_sc_hd__nand3_1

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
xFILLER_0_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_0_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_10_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_10_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_63 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_10_71 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_10_75 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_10_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_10_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_11_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_11_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_11_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_11_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_11_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_11_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_32 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_40 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_48 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_56 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_1_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_1_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_1_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_2_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_2_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_63 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_2_71 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_2_75 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_2_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_2_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_3_21 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_3_23 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_3_35 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_3_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_3_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_3_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_3_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_22 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_4_26 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_4_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_4_37 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_4_41 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_4_45 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_4_60 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_68 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_4_76 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_4_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_5_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_5_17 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_5_25 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_5_33 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_5_40 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_5_44 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_5_50 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_5_54 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_5_65 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_5_73 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_5_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_5_9 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_6_17 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_6_25 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_6_29 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_6_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_6_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_6_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_6_51 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_6_59 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_6_63 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_6_71 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_6_75 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_6_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_6_9 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_32 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_40 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_48 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_56 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_7_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_7_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_7_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_8_28 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_8_31 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_39 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_47 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_55 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_63 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_8_71 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_8_75 VSS VSS VIN VIN sky130_fd_sc_hd__fill_2
xFILLER_8_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_8_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_16 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_24 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_32 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_40 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_48 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_56 VSS VSS VIN VIN sky130_fd_sc_hd__fill_4
xFILLER_9_61 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_69 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xFILLER_9_77 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1
xFILLER_9_8 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8
xTAP_TAPCELL_ROW_0_0 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_0_1 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_10_11 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_11_12 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_11_13 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_1_2 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_2_3 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_3_4 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_4_5 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_5_6 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_6_7 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_7_8 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_8_9 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1
xTAP_TAPCELL_ROW_9_10 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1

* routed wire capacitance, coupling included, to VSS
cwire_EN EN VSS 8.924f
cwire_ENB ENB VSS 1.110f
cwire_SEL0 SEL0 VSS 1.323f
cwire_SEL1 SEL1 VSS 0.732f
cwire_SEL2 SEL2 VSS 3.298f
cwire_SEL3 SEL3 VSS 0.557f
cwire_SEL4 SEL4 VSS 1.376f
cwire_SEL5 SEL5 VSS 0.846f
cwire_SEL6 SEL6 VSS 2.419f
cwire_SEL7 SEL7 VSS 0.668f
cwire_SELB0 SELB0 VSS 1.923f
cwire_SELB1 SELB1 VSS 1.843f
cwire_SELB2 SELB2 VSS 0.966f
cwire_SELB3 SELB3 VSS 1.176f
cwire_SELB4 SELB4 VSS 1.625f
cwire_SELB5 SELB5 VSS 1.546f
cwire_SELB6 SELB6 VSS 1.939f
cwire_SELB7 SELB7 VSS 1.438f
cwire_TRIM0 TRIM0 VSS 4.477f
cwire_TRIM1 TRIM1 VSS 5.727f
cwire_TRIM2 TRIM2 VSS 7.735f
cwire__01_ _01_ VSS 7.134f
cwire__02_ _02_ VSS 1.738f
cwire__03_ _03_ VSS 0.983f
cwire__04_ _04_ VSS 1.457f
cwire__05_ _05_ VSS 0.838f
cwire__06_ _06_ VSS 0.978f
cwire__07_ _07_ VSS 1.822f
cwire__08_ _08_ VSS 2.388f
cwire__09_ _09_ VSS 2.448f
cwire__10_ _10_ VSS 1.073f
cwire__11_ _11_ VSS 0.643f
cwire__12_ _12_ VSS 0.760f
cwire__13_ _13_ VSS 0.749f
.ends mahlo_ctrl
