module tree_balanced_2 (source, side, s1_Y, s2_Y);
  input source;
  input side;
  output s1_Y;
  output s2_Y;
  wire tree_balanced_2;

  sg13g2_inv_2 drv (.A(source), .Y(tree_balanced_2));
  sg13g2_inv_2 s1 (.A(tree_balanced_2), .Y(s1_Y));
  sg13g2_inv_2 s2 (.A(tree_balanced_2), .Y(s2_Y));
endmodule
