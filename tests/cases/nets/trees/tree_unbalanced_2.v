module tree_unbalanced_2 (source, side, s1_Y, s2_Y);
  input source;
  input side;
  output s1_Y;
  output s2_Y;
  wire tree_unbalanced_2;

  sg13g2_inv_2 drv (.A(source), .Y(tree_unbalanced_2));
  sg13g2_nand3_1 s1 (.A(side), .B(side), .C(tree_unbalanced_2), .Y(s1_Y));
  sg13g2_nand3_1 s2 (.A(tree_unbalanced_2), .B(side), .C(side), .Y(s2_Y));
endmodule
