module tree_unbalanced_6 (source, side, s1_Y, s2_Y, s3_X, s4_Y, s5_Y, s6_Y);
  input source;
  input side;
  output s1_Y;
  output s2_Y;
  output s3_X;
  output s4_Y;
  output s5_Y;
  output s6_Y;
  wire tree_unbalanced_6;

  sg13g2_inv_2 drv (.A(source), .Y(tree_unbalanced_6));
  sg13g2_nand3_1 s1 (.A(side), .B(tree_unbalanced_6), .C(side), .Y(s1_Y));
  sg13g2_a21oi_1 s2 (.A1(tree_unbalanced_6), .A2(side), .B1(side), .Y(s2_Y));
  sg13g2_mux2_1 s3 (.A0(tree_unbalanced_6), .A1(side), .S(side), .X(s3_X));
  sg13g2_nand3_1 s4 (.A(side), .B(tree_unbalanced_6), .C(side), .Y(s4_Y));
  sg13g2_a21oi_1 s5 (.A1(side), .A2(side), .B1(tree_unbalanced_6), .Y(s5_Y));
  sg13g2_nand3_1 s6 (.A(tree_unbalanced_6), .B(side), .C(side), .Y(s6_Y));
endmodule
