*SPEF "IEEE 1481-1998"
*DESIGN "line_metal5_50um"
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

*R_NET line_metal5_50um 11.16094

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 1.24615415501 21.3658608523 9.91478584499
*LOADS
*RC s1:A 0.0002302124675
*END
