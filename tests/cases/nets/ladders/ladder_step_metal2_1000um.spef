*SPEF "IEEE 1481-1998"
*DESIGN "ladder_step_metal2_1000um"
*DATE ""
*VENDOR "Zirc"
*PROGRAM "zirc nets"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET ladder_step_metal2_1000um 96.64

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A1 I *L 3.63444 *D sg13g2_a21oi_1

*CAP
1 drv:Y 3.32214285714
2 ladder_step_metal2_1000um:1 6.64428571429
3 ladder_step_metal2_1000um:2 6.64428571429
4 ladder_step_metal2_1000um:3 6.64428571429
5 ladder_step_metal2_1000um:4 6.64428571429
6 ladder_step_metal2_1000um:5 6.64428571429
7 ladder_step_metal2_1000um:6 6.64428571429
8 ladder_step_metal2_1000um:7 6.90285714286
9 ladder_step_metal2_1000um:8 7.16142857143
10 ladder_step_metal2_1000um:9 7.16142857143
11 ladder_step_metal2_1000um:10 7.16142857143
12 ladder_step_metal2_1000um:11 7.16142857143
13 ladder_step_metal2_1000um:12 7.16142857143
14 ladder_step_metal2_1000um:13 7.16142857143
15 s1:A1 3.58071428571

*RES
1 drv:Y ladder_step_metal2_1000um:1 36.7857142857
2 ladder_step_metal2_1000um:1 ladder_step_metal2_1000um:2 36.7857142857
3 ladder_step_metal2_1000um:2 ladder_step_metal2_1000um:3 36.7857142857
4 ladder_step_metal2_1000um:3 ladder_step_metal2_1000um:4 36.7857142857
5 ladder_step_metal2_1000um:4 ladder_step_metal2_1000um:5 36.7857142857
6 ladder_step_metal2_1000um:5 ladder_step_metal2_1000um:6 36.7857142857
7 ladder_step_metal2_1000um:6 ladder_step_metal2_1000um:7 36.7857142857
8 ladder_step_metal2_1000um:7 ladder_step_metal2_1000um:8 12.2619047619
9 ladder_step_metal2_1000um:8 ladder_step_metal2_1000um:9 12.2619047619
10 ladder_step_metal2_1000um:9 ladder_step_metal2_1000um:10 12.2619047619
11 ladder_step_metal2_1000um:10 ladder_step_metal2_1000um:11 12.2619047619
12 ladder_step_metal2_1000um:11 ladder_step_metal2_1000um:12 12.2619047619
13 ladder_step_metal2_1000um:12 ladder_step_metal2_1000um:13 12.2619047619
14 ladder_step_metal2_1000um:13 s1:A1 12.2619047619
*END
