module ladder_step_metal5_2000um (source, side, s1_X);
  input source;
  input side;
  output s1_X;
  wire ladder_step_metal5_2000um;

  sg13g2_inv_2 drv (.A(source), .Y(ladder_step_metal5_2000um));
  sg13g2_mux2_1 s1 (.A0(ladder_step_metal5_2000um), .A1(side), .S(side), .X(s1_X));
endmodule
