module line_metal5_500um (source, side, s1_Y);
  input source;
  input side;
  output s1_Y;
  wire line_metal5_500um;

  sg13g2_inv_2 drv (.A(source), .Y(line_metal5_500um));
  sg13g2_inv_2 s1 (.A(line_metal5_500um), .Y(s1_Y));
endmodule
