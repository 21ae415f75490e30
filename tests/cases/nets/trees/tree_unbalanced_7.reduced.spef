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

*R_NET tree_unbalanced_7 173.11615

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 15.3300903182 242.493469951 157.786059682
*LOADS
*RC s1:B1 0.034545229019
*RC s2:A 0.0407612788748
*RC s3:B 0.0386121012173
*RC s4:A0 0.0433315252858
*RC s5:S 0.0421596617738
*RC s6:C 0.0415754527881
*RC s7:B1 0.0411428340318
*END
