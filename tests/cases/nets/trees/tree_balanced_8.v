module tree_balanced_8 (source, side, s1_X, s2_X, s3_X, s4_X, s5_X, s6_X, s7_X, s8_X);
  input source;
  input side;
  output s1_X;
  output s2_X;
  output s3_X;
  output s4_X;
  output s5_X;
  output s6_X;
  output s7_X;
  output s8_X;
  wire tree_balanced_8;

  sg13g2_inv_2 drv (.A(source), .Y(tree_balanced_8));
  sg13g2_mux2_1 s1 (.A0(side), .A1(tree_balanced_8), .S(side), .X(s1_X));
  sg13g2_mux2_1 s2 (.A0(side), .A1(tree_balanced_8), .S(side), .X(s2_X));
  sg13g2_mux2_1 s3 (.A0(side), .A1(tree_balanced_8), .S(side), .X(s3_X));
  sg13g2_mux2_1 s4 (.A0(side), .A1(tree_balanced_8), .S(side), .X(s4_X));
  sg13g2_mux2_1 s5 (.A0(side), .A1(tree_balanced_8), .S(side), .X(s5_X));
  sg13g2_mux2_1 s6 (.A0(side), .A1(tree_balanced_8), .S(side), .X(s6_X));
  sg13g2_mux2_1 s7 (.A0(side), .A1(tree_balanced_8), .S(side), .X(s7_X));
  sg13g2_mux2_1 s8 (.A0(side), .A1(tree_balanced_8), .S(side), .X(s8_X));
endmodule
