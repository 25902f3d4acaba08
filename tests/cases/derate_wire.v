// One inverter and one input port wired straight to an output port, for the path check
module wire_through (
  input  wire a,
  input  wire b,
  output wire y,
  output wire z
);

  assign y = a;
  assign z = ~b;

endmodule
