// Small combinational design for the mapping check
module mapping (
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire       c,
  input  wire       d,
  input  wire       e,
  output wire       equal,
  output wire       greater,
  output wire       mixed,
  output wire       vote,
  output wire       parity
);

  // random logic
  assign mixed  = ~((a[0] & b[0]) | (c & d)) ^ e;
  assign vote   = (c & d) | (d & e) | (c & e);
  assign parity = ^{a[1], b[1], c, e};

  // 4-bit magnitude comparator
  wire [3:0] same = ~(a ^ b);
  wire [3:0] above = a & ~b;

  assign equal   = &same;
  assign greater = above[3]
                 | (same[3] & above[2])
                 | (same[3] & same[2] & above[1])
                 | (same[3] & same[2] & same[1] & above[0]);

endmodule
