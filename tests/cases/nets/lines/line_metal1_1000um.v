module line_metal1_1000um (source, side, s1_Y);
  input source;
  input side;
  output s1_Y;
  wire line_metal1_1000um;

  sg13g2_inv_2 drv (.A(source), .Y(line_metal1_1000um));
  sg13g2_inv_2 s1 (.A(line_metal1_1000um), .Y(s1_Y));
endmodule
