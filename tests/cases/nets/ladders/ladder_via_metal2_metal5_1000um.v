module ladder_via_metal2_metal5_1000um (source, side, s1_X);
  input source;
  input side;
  output s1_X;
  wire ladder_via_metal2_metal5_1000um;

  sg13g2_inv_2 drv (.A(source), .Y(ladder_via_metal2_metal5_1000um));
  sg13g2_buf_8 s1 (.A(ladder_via_metal2_metal5_1000um), .X(s1_X));
endmodule
