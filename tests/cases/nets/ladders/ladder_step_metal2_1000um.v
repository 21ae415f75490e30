module ladder_step_metal2_1000um (source, side, s1_Y);
  input source;
  input side;
  output s1_Y;
  wire ladder_step_metal2_1000um;

  sg13g2_inv_2 drv (.A(source), .Y(ladder_step_metal2_1000um));
  sg13g2_a21oi_1 s1 (.A1(ladder_step_metal2_1000um), .A2(side), .B1(side), .Y(s1_Y));
endmodule
