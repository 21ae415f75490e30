module tree_balanced_4 (source, side, s1_X, s2_X, s3_X, s4_X);
  input source;
  input side;
  output s1_X;
  output s2_X;
  output s3_X;
  output s4_X;
  wire tree_balanced_4;

  sg13g2_inv_2 drv (.A(source), .Y(tree_balanced_4));
  sg13g2_mux2_1 s1 (.A0(tree_balanced_4), .A1(side), .S(side), .X(s1_X));
  sg13g2_mux2_1 s2 (.A0(tree_balanced_4), .A1(side), .S(side), .X(s2_X));
  sg13g2_mux2_1 s3 (.A0(tree_balanced_4), .A1(side), .S(side), .X(s3_X));
  sg13g2_mux2_1 s4 (.A0(tree_balanced_4), .A1(side), .S(side), .X(s4_X));
endmodule
