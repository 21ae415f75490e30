module tree_unbalanced_8 (source, side, s1_Y, s2_Y, s3_Y, s4_X, s5_Y, s6_Y, s7_Y, s8_X);
  input source;
  input side;
  output s1_Y;
  output s2_Y;
  output s3_Y;
  output s4_X;
  output s5_Y;
  output s6_Y;
  output s7_Y;
  output s8_X;
  wire tree_unbalanced_8;

  sg13g2_inv_2 drv (.A(source), .Y(tree_unbalanced_8));
  sg13g2_a21oi_1 s1 (.A1(tree_unbalanced_8), .A2(side), .B1(side), .Y(s1_Y));
  sg13g2_a21oi_1 s2 (.A1(tree_unbalanced_8), .A2(side), .B1(side), .Y(s2_Y));
  sg13g2_inv_2 s3 (.A(tree_unbalanced_8), .Y(s3_Y));
  sg13g2_mux2_1 s4 (.A0(side), .A1(side), .S(tree_unbalanced_8), .X(s4_X));
  sg13g2_a21oi_1 s5 (.A1(side), .A2(tree_unbalanced_8), .B1(side), .Y(s5_Y));
  sg13g2_a21oi_1 s6 (.A1(side), .A2(side), .B1(tree_unbalanced_8), .Y(s6_Y));
  sg13g2_nor2_2 s7 (.A(side), .B(tree_unbalanced_8), .Y(s7_Y));
  sg13g2_mux2_1 s8 (.A0(side), .A1(tree_unbalanced_8), .S(side), .X(s8_X));
endmodule
