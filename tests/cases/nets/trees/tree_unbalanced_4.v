module tree_unbalanced_4 (source, side, s1_Y, s2_Y, s3_Y, s4_X);
  input source;
  input side;
  output s1_Y;
  output s2_Y;
  output s3_Y;
  output s4_X;
  wire tree_unbalanced_4;

  sg13g2_inv_2 drv (.A(source), .Y(tree_unbalanced_4));
  sg13g2_a21oi_1 s1 (.A1(side), .A2(tree_unbalanced_4), .B1(side), .Y(s1_Y));
  sg13g2_a21oi_1 s2 (.A1(tree_unbalanced_4), .A2(side), .B1(side), .Y(s2_Y));
  sg13g2_nand3_1 s3 (.A(side), .B(side), .C(tree_unbalanced_4), .Y(s3_Y));
  sg13g2_buf_8 s4 (.A(tree_unbalanced_4), .X(s4_X));
endmodule
