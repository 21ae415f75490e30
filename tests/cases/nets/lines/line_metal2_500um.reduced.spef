*SPEF "IEEE 1481-1998"
*DESIGN "line_metal2_500um"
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

*R_NET line_metal2_500um 53.22964

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 8.89696992648 141.242139425 44.3326700735
*LOADS
*RC s1:A 0.0077184698
*END
