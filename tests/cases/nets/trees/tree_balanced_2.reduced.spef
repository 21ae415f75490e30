*SPEF "IEEE 1481-1998"
*DESIGN "tree_balanced_2"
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

*R_NET tree_balanced_2 120.03048

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 12.8442327954 214.519545469 107.186247205
*LOADS
*RC s1:A 0.02611052472
*RC s2:A 0.02611052472
*END
