*SPEF "IEEE 1481-1998"
*DESIGN "tree_unbalanced_7"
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

*R_NET tree_unbalanced_7 173.116150456

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 15.3300903248 242.493470062 157.786060131
*LOADS
*RC s1:B1 0.0345452291195
*RC s2:A 0.0407612790155
*RC s3:B 0.0386121013364
*RC s4:A0 0.043331525411
*RC s5:S 0.042159661899
*RC s6:C 0.0415754529199
*RC s7:B1 0.0411428341699
*END
