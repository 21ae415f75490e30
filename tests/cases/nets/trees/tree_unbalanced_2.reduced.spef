*SPEF "IEEE 1481-1998"
*DESIGN "tree_unbalanced_2"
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

*R_NET tree_unbalanced_2 72.010862

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 7.8317000871 109.162683599 64.1791619129
*LOADS
*RC s1:C 0.00649007753656
*RC s2:A 0.00893357121845
*END
