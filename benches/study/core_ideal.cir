* Reference core with an ideal amplifier and ideal equal mirror currents
* Written by python3 -m cliprim.sizing; the controlled sources are testbench parts only
.param trim_code=15

* Q1 and the eight units of Q2
Xq1 0 0 a sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_1 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_2 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_3 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_4 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_5 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_6 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_7 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_8 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xr1_0 b r1_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr1_1 r1_1 r1_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr1_2 r1_2 r1_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr1_3 r1_3 r1_4 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr1_4 r1_4 r1_5 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr1_5 r1_5 r1_6 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr1_6 r1_6 r1_7 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr1_7 r1_7 r1_8 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr1_8 r1_8 r1_9 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr1_9 r1_9 e2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3

* R2a with its trim segments at the VSS end, a set bit shorting its segment
Xr2a_0 a r2a_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_1 r2a_1 r2a_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_2 r2a_2 r2a_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_3 r2a_3 r2a_4 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_4 r2a_4 r2a_5 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_5 r2a_5 r2a_6 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_6 r2a_6 r2a_7 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_7 r2a_7 r2a_8 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_8 r2a_8 r2a_9 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_9 r2a_9 r2a_10 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_10 r2a_10 r2a_11 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_11 r2a_11 r2a_12 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_12 r2a_12 r2a_13 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_13 r2a_13 r2a_14 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_14 r2a_14 r2a_15 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_15 r2a_15 r2a_16 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_16 r2a_16 r2a_17 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_17 r2a_17 r2a_18 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_18 r2a_18 r2a_19 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_19 r2a_19 r2a_20 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_20 r2a_20 r2a_21 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_21 r2a_21 r2a_22 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_22 r2a_22 r2a_23 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_23 r2a_23 r2a_24 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_24 r2a_24 r2a_25 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_25 r2a_25 r2a_26 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_26 r2a_26 r2a_27 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_27 r2a_27 r2a_28 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_28 r2a_28 r2a_29 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_29 r2a_29 r2a_30 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_30 r2a_30 r2a_31 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_31 r2a_31 r2a_32 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_32 r2a_32 r2a_33 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_33 r2a_33 r2a_34 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_34 r2a_34 r2a_35 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_35 r2a_35 r2a_36 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_36 r2a_36 r2a_37 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_37 r2a_37 r2a_38 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_38 r2a_38 r2a_39 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_39 r2a_39 r2a_40 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_40 r2a_40 r2a_41 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_41 r2a_41 r2a_42 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_42 r2a_42 r2a_43 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_43 r2a_43 r2a_44 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_44 r2a_44 r2a_45 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_45 r2a_45 r2a_46 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_46 r2a_46 r2a_47 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_47 r2a_47 r2a_48 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_48 r2a_48 r2a_49 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_49 r2a_49 r2a_50 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_50 r2a_50 r2a_51 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_51 r2a_51 r2a_52 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_52 r2a_52 r2a_53 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_53 r2a_53 r2a_54 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_54 r2a_54 r2a_55 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_55 r2a_55 r2a_56 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_56 r2a_56 r2a_57 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_57 r2a_57 r2a_58 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_58 r2a_58 r2a_59 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_59 r2a_59 r2a_60 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_60 r2a_60 r2a_61 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_61 r2a_61 r2a_62 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_62 r2a_62 r2a_63 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_63 r2a_63 r2a_64 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_64 r2a_64 r2a_65 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_65 r2a_65 r2a_66 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_66 r2a_66 r2a_67 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_67 r2a_67 r2a_68 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_68 r2a_68 r2a_69 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_69 r2a_69 r2a_70 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_70 r2a_70 r2a_71 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_71 r2a_71 r2a_72 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_72 r2a_72 r2a_73 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_73 r2a_73 r2a_74 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2a_74 r2a_74 ta5 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_0 ta5 sa4_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_1 sa4_1 sa4_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_2 sa4_2 sa4_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_3 sa4_3 sa4_4 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_4 sa4_4 sa4_5 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_5 sa4_5 sa4_6 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_6 sa4_6 sa4_7 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_7 sa4_7 sa4_8 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_8 sa4_8 sa4_9 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_9 sa4_9 sa4_10 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_10 sa4_10 sa4_11 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_11 sa4_11 sa4_12 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_12 sa4_12 sa4_13 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_13 sa4_13 sa4_14 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_14 sa4_14 sa4_15 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa4_15 sa4_15 ta4 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Rswa4 ta5 ta4 r={1 + 1e10*(1 - (floor(trim_code/16) - 2*floor(trim_code/32)))}
Xsa3_0 ta4 sa3_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa3_1 sa3_1 sa3_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa3_2 sa3_2 sa3_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa3_3 sa3_3 sa3_4 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa3_4 sa3_4 sa3_5 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa3_5 sa3_5 sa3_6 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa3_6 sa3_6 sa3_7 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa3_7 sa3_7 ta3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Rswa3 ta4 ta3 r={1 + 1e10*(1 - (floor(trim_code/8) - 2*floor(trim_code/16)))}
Xsa2_0 ta3 sa2_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa2_1 sa2_1 sa2_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa2_2 sa2_2 sa2_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa2_3 sa2_3 ta2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Rswa2 ta3 ta2 r={1 + 1e10*(1 - (floor(trim_code/4) - 2*floor(trim_code/8)))}
Xsa1_0 ta2 sa1_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsa1_1 sa1_1 ta1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Rswa1 ta2 ta1 r={1 + 1e10*(1 - (floor(trim_code/2) - 2*floor(trim_code/4)))}
Xsa0_0 ta1 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Rswa0 ta1 0 r={1 + 1e10*(1 - (floor(trim_code/1) - 2*floor(trim_code/2)))}

* R2b with its trim segments at the VSS end, a set bit shorting its segment
Xr2b_0 b r2b_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_1 r2b_1 r2b_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_2 r2b_2 r2b_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_3 r2b_3 r2b_4 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_4 r2b_4 r2b_5 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_5 r2b_5 r2b_6 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_6 r2b_6 r2b_7 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_7 r2b_7 r2b_8 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_8 r2b_8 r2b_9 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_9 r2b_9 r2b_10 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_10 r2b_10 r2b_11 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_11 r2b_11 r2b_12 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_12 r2b_12 r2b_13 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_13 r2b_13 r2b_14 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_14 r2b_14 r2b_15 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_15 r2b_15 r2b_16 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_16 r2b_16 r2b_17 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_17 r2b_17 r2b_18 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_18 r2b_18 r2b_19 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_19 r2b_19 r2b_20 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_20 r2b_20 r2b_21 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_21 r2b_21 r2b_22 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_22 r2b_22 r2b_23 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_23 r2b_23 r2b_24 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_24 r2b_24 r2b_25 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_25 r2b_25 r2b_26 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_26 r2b_26 r2b_27 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_27 r2b_27 r2b_28 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_28 r2b_28 r2b_29 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_29 r2b_29 r2b_30 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_30 r2b_30 r2b_31 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_31 r2b_31 r2b_32 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_32 r2b_32 r2b_33 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_33 r2b_33 r2b_34 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_34 r2b_34 r2b_35 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_35 r2b_35 r2b_36 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_36 r2b_36 r2b_37 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_37 r2b_37 r2b_38 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_38 r2b_38 r2b_39 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_39 r2b_39 r2b_40 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_40 r2b_40 r2b_41 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_41 r2b_41 r2b_42 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_42 r2b_42 r2b_43 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_43 r2b_43 r2b_44 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_44 r2b_44 r2b_45 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_45 r2b_45 r2b_46 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_46 r2b_46 r2b_47 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_47 r2b_47 r2b_48 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_48 r2b_48 r2b_49 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_49 r2b_49 r2b_50 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_50 r2b_50 r2b_51 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_51 r2b_51 r2b_52 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_52 r2b_52 r2b_53 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_53 r2b_53 r2b_54 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_54 r2b_54 r2b_55 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_55 r2b_55 r2b_56 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_56 r2b_56 r2b_57 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_57 r2b_57 r2b_58 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_58 r2b_58 r2b_59 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_59 r2b_59 r2b_60 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_60 r2b_60 r2b_61 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_61 r2b_61 r2b_62 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_62 r2b_62 r2b_63 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_63 r2b_63 r2b_64 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_64 r2b_64 r2b_65 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_65 r2b_65 r2b_66 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_66 r2b_66 r2b_67 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_67 r2b_67 r2b_68 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_68 r2b_68 r2b_69 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_69 r2b_69 r2b_70 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_70 r2b_70 r2b_71 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_71 r2b_71 r2b_72 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_72 r2b_72 r2b_73 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_73 r2b_73 r2b_74 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr2b_74 r2b_74 tb5 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_0 tb5 sb4_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_1 sb4_1 sb4_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_2 sb4_2 sb4_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_3 sb4_3 sb4_4 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_4 sb4_4 sb4_5 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_5 sb4_5 sb4_6 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_6 sb4_6 sb4_7 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_7 sb4_7 sb4_8 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_8 sb4_8 sb4_9 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_9 sb4_9 sb4_10 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_10 sb4_10 sb4_11 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_11 sb4_11 sb4_12 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_12 sb4_12 sb4_13 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_13 sb4_13 sb4_14 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_14 sb4_14 sb4_15 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb4_15 sb4_15 tb4 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Rswb4 tb5 tb4 r={1 + 1e10*(1 - (floor(trim_code/16) - 2*floor(trim_code/32)))}
Xsb3_0 tb4 sb3_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb3_1 sb3_1 sb3_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb3_2 sb3_2 sb3_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb3_3 sb3_3 sb3_4 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb3_4 sb3_4 sb3_5 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb3_5 sb3_5 sb3_6 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb3_6 sb3_6 sb3_7 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb3_7 sb3_7 tb3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Rswb3 tb4 tb3 r={1 + 1e10*(1 - (floor(trim_code/8) - 2*floor(trim_code/16)))}
Xsb2_0 tb3 sb2_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb2_1 sb2_1 sb2_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb2_2 sb2_2 sb2_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb2_3 sb2_3 tb2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Rswb2 tb3 tb2 r={1 + 1e10*(1 - (floor(trim_code/4) - 2*floor(trim_code/8)))}
Xsb1_0 tb2 sb1_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xsb1_1 sb1_1 tb1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Rswb1 tb2 tb1 r={1 + 1e10*(1 - (floor(trim_code/2) - 2*floor(trim_code/4)))}
Xsb0_0 tb1 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Rswb0 tb1 0 r={1 + 1e10*(1 - (floor(trim_code/1) - 2*floor(trim_code/2)))}

* Curvature branch
Xr4a_0 a r4a_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4a_1 r4a_1 r4a_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4a_2 r4a_2 r4a_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4a_3 r4a_3 r4a_4 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4a_4 r4a_4 r4a_5 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4a_5 r4a_5 r4a_6 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4a_6 r4a_6 r4a_7 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4a_7 r4a_7 r4a_8 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4a_8 r4a_8 r4a_9 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4a_9 r4a_9 r4a_10 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4a_10 r4a_10 e3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4b_0 b r4b_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4b_1 r4b_1 r4b_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4b_2 r4b_2 r4b_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4b_3 r4b_3 r4b_4 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4b_4 r4b_4 r4b_5 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4b_5 r4b_5 r4b_6 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4b_6 r4b_6 r4b_7 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4b_7 r4b_7 r4b_8 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4b_8 r4b_8 r4b_9 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4b_9 r4b_9 r4b_10 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr4b_10 r4b_10 e3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xq3 0 0 e3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R3 with an ammeter for the branch current
Vbranch vref r3 0
Xr3_0 r3 r3_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_1 r3_1 r3_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_2 r3_2 r3_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_3 r3_3 r3_4 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_4 r3_4 r3_5 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_5 r3_5 r3_6 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_6 r3_6 r3_7 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_7 r3_7 r3_8 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_8 r3_8 r3_9 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_9 r3_9 r3_10 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_10 r3_10 r3_11 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_11 r3_11 r3_12 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_12 r3_12 r3_13 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_13 r3_13 r3_14 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_14 r3_14 r3_15 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_15 r3_15 r3_16 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_16 r3_16 r3_17 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_17 r3_17 r3_18 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_18 r3_18 r3_19 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_19 r3_19 r3_20 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_20 r3_20 r3_21 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_21 r3_21 r3_22 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_22 r3_22 r3_23 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_23 r3_23 r3_24 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_24 r3_24 r3_25 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_25 r3_25 r3_26 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_26 r3_26 r3_27 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_27 r3_27 r3_28 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_28 r3_28 r3_29 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_29 r3_29 r3_30 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_30 r3_30 r3_31 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_31 r3_31 r3_32 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_32 r3_32 r3_33 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_33 r3_33 r3_34 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_34 r3_34 r3_35 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_35 r3_35 r3_36 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_36 r3_36 r3_37 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_37 r3_37 r3_38 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_38 r3_38 r3_39 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_39 r3_39 r3_40 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_40 r3_40 r3_41 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_41 r3_41 r3_42 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_42 r3_42 r3_43 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_43 r3_43 r3_44 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_44 r3_44 r3_45 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_45 r3_45 r3_46 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_46 r3_46 r3_47 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3
Xr3_47 r3_47 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.3

* Ideal amplifier holding B at A, and ideal mirrors copying the current into B
Eamp bs 0 a 0 1
Vsense bs b 0
Fm1 0 a Vsense 1
Fm3 0 vref Vsense 1
Fm4 0 e3 Vsense 1
