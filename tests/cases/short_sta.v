// the paths of tests/cases/short_sta_list.tsv for the tests of tcl/short.tcl
module short_R (in, y1, y2);
  input in;
  output y1, y2;
  wire a1, a2;

  INVx1_ASAP7_75t_R X1D (.A(in), .Y(a1));
  NAND2xp5_ASAP7_75t_R X1 (.B(a1), .A(1'b1), .Y(y1));
  INVx1_ASAP7_75t_R X1L1 (.A(y1), .Y());

  INVx1_ASAP7_75t_R X2D (.A(in), .Y(a2));
  XNOR2xp5_ASAP7_75t_R X2 (.A(a2), .B(1'b1), .Y(y2));
  INVx1_ASAP7_75t_R X2L1 (.A(y2), .Y());
  INVx1_ASAP7_75t_R X2L2 (.A(y2), .Y());
  INVx1_ASAP7_75t_R X2L3 (.A(y2), .Y());
  INVx1_ASAP7_75t_R X2L4 (.A(y2), .Y());
  INVx1_ASAP7_75t_R X2L5 (.A(y2), .Y());
  INVx1_ASAP7_75t_R X2L6 (.A(y2), .Y());
  INVx1_ASAP7_75t_R X2L7 (.A(y2), .Y());
  INVx1_ASAP7_75t_R X2L8 (.A(y2), .Y());
endmodule
