*SPEF "IEEE 1481-1998"
*DESIGN "line_metal2_2000um"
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

*R_NET line_metal2_2000um 192.75964

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 32.4177355214 513.64611965 160.341904479
*LOADS
*RC s1:A 0.1027318292
*END
