module tree_unbalanced_5 (source, side, s1_X, s2_Y, s3_Y, s4_Y, s5_Y);
  input source;
  input side;
  output s1_X;
  output s2_Y;
  output s3_Y;
  output s4_Y;
  output s5_Y;
  wire tree_unbalanced_5;

  sg13g2_inv_2 drv (.A(source), .Y(tree_unbalanced_5));
  sg13g2_buf_8 s1 (.A(tree_unbalanced_5), .X(s1_X));
  sg13g2_a21oi_1 s2 (.A1(side), .A2(tree_unbalanced_5), .B1(side), .Y(s2_Y));
  sg13g2_nand3_1 s3 (.A(side), .B(tree_unbalanced_5), .C(side), .Y(s3_Y));
  sg13g2_nor2_2 s4 (.A(tree_unbalanced_5), .B(side), .Y(s4_Y));
  sg13g2_a21oi_1 s5 (.A1(side), .A2(side), .B1(tree_unbalanced_5), .Y(s5_Y));
endmodule
