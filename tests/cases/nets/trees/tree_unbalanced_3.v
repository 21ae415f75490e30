module tree_unbalanced_3 (source, side, s1_X, s2_Y, s3_Y);
  input source;
  input side;
  output s1_X;
  output s2_Y;
  output s3_Y;
  wire tree_unbalanced_3;

  sg13g2_inv_2 drv (.A(source), .Y(tree_unbalanced_3));
  sg13g2_mux2_1 s1 (.A0(tree_unbalanced_3), .A1(side), .S(side), .X(s1_X));
  sg13g2_a21oi_1 s2 (.A1(tree_unbalanced_3), .A2(side), .B1(side), .Y(s2_Y));
  sg13g2_a21oi_1 s3 (.A1(tree_unbalanced_3), .A2(side), .B1(side), .Y(s3_Y));
endmodule
