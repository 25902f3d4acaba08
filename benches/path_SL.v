// the chain of benches/path_SL.sp for OpenSTA, side inputs tied as in the deck
module path_SL (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7;

  INVx1_ASAP7_75t_SL X1 (.A(in), .Y(n1));
  NAND3xp33_ASAP7_75t_SL X2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  AOI22xp5_ASAP7_75t_SL X3 (.A1(n2), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(n3));
  OAI21xp5_ASAP7_75t_SL X4 (.A1(n3), .A2(1'b0), .B(1'b1), .Y(n4));
  MAJIxp5_ASAP7_75t_SL X5 (.A(n4), .B(1'b1), .C(1'b0), .Y(n5));
  XNOR2xp5_ASAP7_75t_SL X6 (.A(n5), .B(1'b1), .Y(n6));
  NAND2xp5_ASAP7_75t_SL X7 (.A(n6), .B(1'b1), .Y(n7));
  BUFx8_ASAP7_75t_SL X8 (.A(n7), .Y(out));
endmodule
