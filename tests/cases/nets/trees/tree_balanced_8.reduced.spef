*SPEF "IEEE 1481-1998"
*DESIGN "tree_balanced_8"
*DATE ""
*VENDOR "Zirc"
*PROGRAM "zirc nets"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP INPUT_ONLY"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*R_NET tree_balanced_8 131.36704

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 6.74475701485 226.358138103 124.622282985
*LOADS
*RC s1:A1 0.0299386783125
*RC s2:A1 0.0299386783125
*RC s3:A1 0.0299386783125
*RC s4:A1 0.0299386783125
*RC s5:A1 0.0299386783125
*RC s6:A1 0.0299386783125
*RC s7:A1 0.0299386783125
*RC s8:A1 0.0299386783125
*END
