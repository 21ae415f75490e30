*SPEF "IEEE 1481-1998"
*DESIGN "ladder_step_metal5_2000um"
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

*D_NET ladder_step_metal5_2000um 181.93

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A0 I *L 3.5239 *D sg13g2_mux2_1

*CAP
1 drv:Y 4.232
2 ladder_step_metal5_2000um:1 8.464
3 ladder_step_metal5_2000um:2 8.464
4 ladder_step_metal5_2000um:3 8.464
5 ladder_step_metal5_2000um:4 8.464
6 ladder_step_metal5_2000um:5 8.464
7 ladder_step_metal5_2000um:6 8.464
8 ladder_step_metal5_2000um:7 8.464
9 ladder_step_metal5_2000um:8 8.464
10 ladder_step_metal5_2000um:9 8.464
11 ladder_step_metal5_2000um:10 8.464
12 ladder_step_metal5_2000um:11 8.26954545455
13 ladder_step_metal5_2000um:12 8.07509090909
14 ladder_step_metal5_2000um:13 8.07509090909
15 ladder_step_metal5_2000um:14 8.07509090909
16 ladder_step_metal5_2000um:15 8.07509090909
17 ladder_step_metal5_2000um:16 8.07509090909
18 ladder_step_metal5_2000um:17 8.07509090909
19 ladder_step_metal5_2000um:18 8.07509090909
20 ladder_step_metal5_2000um:19 8.07509090909
21 ladder_step_metal5_2000um:20 8.07509090909
22 ladder_step_metal5_2000um:21 8.07509090909
23 s1:A0 4.03754545455

*RES
1 drv:Y ladder_step_metal5_2000um:1 11.7045454545
2 ladder_step_metal5_2000um:1 ladder_step_metal5_2000um:2 11.7045454545
3 ladder_step_metal5_2000um:2 ladder_step_metal5_2000um:3 11.7045454545
4 ladder_step_metal5_2000um:3 ladder_step_metal5_2000um:4 11.7045454545
5 ladder_step_metal5_2000um:4 ladder_step_metal5_2000um:5 11.7045454545
6 ladder_step_metal5_2000um:5 ladder_step_metal5_2000um:6 11.7045454545
7 ladder_step_metal5_2000um:6 ladder_step_metal5_2000um:7 11.7045454545
8 ladder_step_metal5_2000um:7 ladder_step_metal5_2000um:8 11.7045454545
9 ladder_step_metal5_2000um:8 ladder_step_metal5_2000um:9 11.7045454545
10 ladder_step_metal5_2000um:9 ladder_step_metal5_2000um:10 11.7045454545
11 ladder_step_metal5_2000um:10 ladder_step_metal5_2000um:11 11.7045454545
12 ladder_step_metal5_2000um:11 ladder_step_metal5_2000um:12 46.8181818182
13 ladder_step_metal5_2000um:12 ladder_step_metal5_2000um:13 46.8181818182
14 ladder_step_metal5_2000um:13 ladder_step_metal5_2000um:14 46.8181818182
15 ladder_step_metal5_2000um:14 ladder_step_metal5_2000um:15 46.8181818182
16 ladder_step_metal5_2000um:15 ladder_step_metal5_2000um:16 46.8181818182
17 ladder_step_metal5_2000um:16 ladder_step_metal5_2000um:17 46.8181818182
18 ladder_step_metal5_2000um:17 ladder_step_metal5_2000um:18 46.8181818182
19 ladder_step_metal5_2000um:18 ladder_step_metal5_2000um:19 46.8181818182
20 ladder_step_metal5_2000um:19 ladder_step_metal5_2000um:20 46.8181818182
21 ladder_step_metal5_2000um:20 ladder_step_metal5_2000um:21 46.8181818182
22 ladder_step_metal5_2000um:21 s1:A0 46.8181818182
*END
