module tree_unbalanced_7 (source, side, s1_Y, s2_X, s3_Y, s4_X, s5_X, s6_Y, s7_Y);
  input source;
  input side;
  output s1_Y;
  output s2_X;
  output s3_Y;
  output s4_X;
  output s5_X;
  output s6_Y;
  output s7_Y;
  wire tree_unbalanced_7;

  sg13g2_inv_2 drv (.A(source), .Y(tree_unbalanced_7));
  sg13g2_a21oi_1 s1 (.A1(side), .A2(side), .B1(tree_unbalanced_7), .Y(s1_Y));
  sg13g2_buf_8 s2 (.A(tree_unbalanced_7), .X(s2_X));
  sg13g2_nand3_1 s3 (.A(side), .B(tree_unbalanced_7), .C(side), .Y(s3_Y));
  sg13g2_mux2_1 s4 (.A0(tree_unbalanced_7), .A1(side), .S(side), .X(s4_X));
  sg13g2_mux2_1 s5 (.A0(side), .A1(side), .S(tree_unbalanced_7), .X(s5_X));
  sg13g2_nand3_1 s6 (.A(side), .B(side), .C(tree_unbalanced_7), .Y(s6_Y));
  sg13g2_a21oi_1 s7 (.A1(side), .A2(side), .B1(tree_unbalanced_7), .Y(s7_Y));
endmodule
