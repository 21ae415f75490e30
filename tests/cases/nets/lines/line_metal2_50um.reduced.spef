*SPEF "IEEE 1481-1998"
*DESIGN "line_metal2_50um"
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

*R_NET line_metal2_50um 11.37064

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 1.29665415165 21.2145413394 10.0739858483
*LOADS
*RC s1:A 0.000232912355
*END
