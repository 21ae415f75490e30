*SPEF "IEEE 1481-1998"
*DESIGN "ladder_taper_metal1_500um"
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

*R_NET ladder_taper_metal1_500um 42.22301

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 10.4653932768 83.1225827275 31.7576167232
*LOADS
*RC s1:C 0.00363344458008
*END
