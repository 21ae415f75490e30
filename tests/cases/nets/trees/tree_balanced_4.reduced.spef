*SPEF "IEEE 1481-1998"
*DESIGN "tree_balanced_4"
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

*R_NET tree_balanced_4 135.0216

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 11.2333284924 177.65340542 123.788271508
*LOADS
*RC s1:A0 0.024074602
*RC s2:A0 0.024074602
*RC s3:A0 0.024074602
*RC s4:A0 0.024074602
*END
