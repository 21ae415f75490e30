*SPEF "IEEE 1481-1998"
*DESIGN "line_metal2_200um"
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

*R_NET line_metal2_200um 25.32364

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 4.07412578103 65.1070020542 21.249514219
*LOADS
*RC s1:A 0.00165022892
*END
