*SPEF "IEEE 1481-1998"
*DESIGN "ladder_step_metal5_2000um"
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

*R_NET ladder_step_metal5_2000um 185.4539

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 52.0230697929 230.038888997 133.430830207
*LOADS
*RC s1:A0 0.042571123125
*END
