// path_stages_chain.v with X2 on the net of X1's input, unlike the deck
module chain (in, out);
  input in;
  output out;
  wire n1;

  DELAYINV X1 (.A(in), .Y(n1));
  DELAYBUF X2 (.A(in), .Y(out));
endmodule
