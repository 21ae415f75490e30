module ladder_via_metal2_topmetal1_1000um (source, side, s1_Y);
  input source;
  input side;
  output s1_Y;
  wire ladder_via_metal2_topmetal1_1000um;

  sg13g2_inv_2 drv (.A(source), .Y(ladder_via_metal2_topmetal1_1000um));
  sg13g2_a21oi_1 s1 (.A1(side), .A2(side), .B1(ladder_via_metal2_topmetal1_1000um), .Y(s1_Y));
endmodule
