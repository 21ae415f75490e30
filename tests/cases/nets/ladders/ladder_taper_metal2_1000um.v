module ladder_taper_metal2_1000um (source, side, s1_Y);
  input source;
  input side;
  output s1_Y;
  wire ladder_taper_metal2_1000um;

  sg13g2_inv_2 drv (.A(source), .Y(ladder_taper_metal2_1000um));
  sg13g2_nand3_1 s1 (.A(side), .B(side), .C(ladder_taper_metal2_1000um), .Y(s1_Y));
endmodule
