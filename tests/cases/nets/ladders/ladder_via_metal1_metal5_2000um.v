module ladder_via_metal1_metal5_2000um (source, side, s1_X);
  input source;
  input side;
  output s1_X;
  wire ladder_via_metal1_metal5_2000um;

  sg13g2_inv_2 drv (.A(source), .Y(ladder_via_metal1_metal5_2000um));
  sg13g2_buf_8 s1 (.A(ladder_via_metal1_metal5_2000um), .X(s1_X));
endmodule
