// the two ideal stages of path_stages_chain.sp
module chain (in, out);
  input in;
  output out;
  wire n1;

  DELAYINV X1 (.A(in), .Y(n1));
  DELAYBUF X2 (.A(n1), .Y(out));
endmodule
