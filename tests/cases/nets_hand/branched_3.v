module branched_3 (source, side, s1_Y, s2_X, s3_Y);
  input source;
  input side;
  output s1_Y;
  output s2_X;
  output s3_Y;
  wire branched_3;

  sg13g2_inv_2 drv (.A(source), .Y(branched_3));
  sg13g2_nand3_1 s1 (.A(side), .B(branched_3), .C(side), .Y(s1_Y));
  sg13g2_mux2_1 s2 (.A0(side), .A1(side), .S(branched_3), .X(s2_X));
  sg13g2_a21oi_1 s3 (.A1(branched_3), .A2(side), .B1(side), .Y(s3_Y));
endmodule
