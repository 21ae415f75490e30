module metal2_1000um (source, side, s1_Y);
  input source;
  input side;
  output s1_Y;
  wire metal2_1000um;

  sg13g2_inv_2 drv (.A(source), .Y(metal2_1000um));
  sg13g2_inv_2 s1 (.A(metal2_1000um), .Y(s1_Y));
endmodule
