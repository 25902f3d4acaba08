// written by scripts/short_paths.py: the paths of benches/short_L_light.sp and short_L_heavy.sp for OpenSTA, side inputs tied as in the decks
module short_L (in, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15, y16, y17, y18, y19, y20, y21, y22, y23, y24, y25, y26, y27, y28, y29, y30, y31, y32, y33, y34, y35, y36, y37, y38, y39, y40, y41, y42, y43, y44, y45, y46, y47, y48, y49, y50, y51, y52, y53, y54, y55, y56, y57, y58, y59, y60, y61, y62, y63, y64, y65, y66, y67, y68);
  input in;
  output y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15, y16, y17, y18, y19, y20, y21, y22, y23, y24, y25, y26, y27, y28, y29, y30, y31, y32, y33, y34, y35, y36, y37, y38, y39, y40, y41, y42, y43, y44, y45, y46, y47, y48, y49, y50, y51, y52, y53, y54, y55, y56, y57, y58, y59, y60, y61, y62, y63, y64, y65, y66, y67, y68;
  wire a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11, a12, a13, a14, a15, a16, a17, a18, a19, a20, a21, a22, a23, a24, a25, a26, a27, a28, a29, a30, a31, a32, a33, a34, a35, a36, a37, a38, a39, a40, a41, a42, a43, a44, a45, a46, a47, a48, a49, a50, a51, a52, a53, a54, a55, a56, a57, a58, a59, a60, a61, a62, a63, a64, a65, a66, a67, a68;

  INVx1_ASAP7_75t_L X1D (.A(in), .Y(a1));
  AOI22xp5_ASAP7_75t_L X1 (.A1(a1), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(y1));
  INVx1_ASAP7_75t_L X1L1 (.A(y1), .Y());

  INVx1_ASAP7_75t_L X2D (.A(in), .Y(a2));
  AOI22xp5_ASAP7_75t_L X2 (.A1(a2), .A2(1'b1), .B1(1'b0), .B2(1'b1), .Y(y2));
  INVx1_ASAP7_75t_L X2L1 (.A(y2), .Y());

  INVx1_ASAP7_75t_L X3D (.A(in), .Y(a3));
  AOI22xp5_ASAP7_75t_L X3 (.A1(a3), .A2(1'b1), .B1(1'b1), .B2(1'b0), .Y(y3));
  INVx1_ASAP7_75t_L X3L1 (.A(y3), .Y());

  INVx1_ASAP7_75t_L X4D (.A(in), .Y(a4));
  AOI22xp5_ASAP7_75t_L X4 (.A2(a4), .A1(1'b1), .B1(1'b0), .B2(1'b0), .Y(y4));
  INVx1_ASAP7_75t_L X4L1 (.A(y4), .Y());

  INVx1_ASAP7_75t_L X5D (.A(in), .Y(a5));
  AOI22xp5_ASAP7_75t_L X5 (.A2(a5), .A1(1'b1), .B1(1'b0), .B2(1'b1), .Y(y5));
  INVx1_ASAP7_75t_L X5L1 (.A(y5), .Y());

  INVx1_ASAP7_75t_L X6D (.A(in), .Y(a6));
  AOI22xp5_ASAP7_75t_L X6 (.A2(a6), .A1(1'b1), .B1(1'b1), .B2(1'b0), .Y(y6));
  INVx1_ASAP7_75t_L X6L1 (.A(y6), .Y());

  INVx1_ASAP7_75t_L X7D (.A(in), .Y(a7));
  AOI22xp5_ASAP7_75t_L X7 (.B1(a7), .A1(1'b0), .A2(1'b0), .B2(1'b1), .Y(y7));
  INVx1_ASAP7_75t_L X7L1 (.A(y7), .Y());

  INVx1_ASAP7_75t_L X8D (.A(in), .Y(a8));
  AOI22xp5_ASAP7_75t_L X8 (.B1(a8), .A1(1'b0), .A2(1'b1), .B2(1'b1), .Y(y8));
  INVx1_ASAP7_75t_L X8L1 (.A(y8), .Y());

  INVx1_ASAP7_75t_L X9D (.A(in), .Y(a9));
  AOI22xp5_ASAP7_75t_L X9 (.B1(a9), .A1(1'b1), .A2(1'b0), .B2(1'b1), .Y(y9));
  INVx1_ASAP7_75t_L X9L1 (.A(y9), .Y());

  INVx1_ASAP7_75t_L X10D (.A(in), .Y(a10));
  AOI22xp5_ASAP7_75t_L X10 (.B2(a10), .A1(1'b0), .A2(1'b0), .B1(1'b1), .Y(y10));
  INVx1_ASAP7_75t_L X10L1 (.A(y10), .Y());

  INVx1_ASAP7_75t_L X11D (.A(in), .Y(a11));
  AOI22xp5_ASAP7_75t_L X11 (.B2(a11), .A1(1'b0), .A2(1'b1), .B1(1'b1), .Y(y11));
  INVx1_ASAP7_75t_L X11L1 (.A(y11), .Y());

  INVx1_ASAP7_75t_L X12D (.A(in), .Y(a12));
  AOI22xp5_ASAP7_75t_L X12 (.B2(a12), .A1(1'b1), .A2(1'b0), .B1(1'b1), .Y(y12));
  INVx1_ASAP7_75t_L X12L1 (.A(y12), .Y());

  INVx1_ASAP7_75t_L X13D (.A(in), .Y(a13));
  OAI21xp5_ASAP7_75t_L X13 (.A1(a13), .A2(1'b0), .B(1'b1), .Y(y13));
  INVx1_ASAP7_75t_L X13L1 (.A(y13), .Y());

  INVx1_ASAP7_75t_L X14D (.A(in), .Y(a14));
  OAI21xp5_ASAP7_75t_L X14 (.A2(a14), .A1(1'b0), .B(1'b1), .Y(y14));
  INVx1_ASAP7_75t_L X14L1 (.A(y14), .Y());

  INVx1_ASAP7_75t_L X15D (.A(in), .Y(a15));
  OAI21xp5_ASAP7_75t_L X15 (.B(a15), .A1(1'b0), .A2(1'b1), .Y(y15));
  INVx1_ASAP7_75t_L X15L1 (.A(y15), .Y());

  INVx1_ASAP7_75t_L X16D (.A(in), .Y(a16));
  OAI21xp5_ASAP7_75t_L X16 (.B(a16), .A1(1'b1), .A2(1'b0), .Y(y16));
  INVx1_ASAP7_75t_L X16L1 (.A(y16), .Y());

  INVx1_ASAP7_75t_L X17D (.A(in), .Y(a17));
  OAI21xp5_ASAP7_75t_L X17 (.B(a17), .A1(1'b1), .A2(1'b1), .Y(y17));
  INVx1_ASAP7_75t_L X17L1 (.A(y17), .Y());

  INVx1_ASAP7_75t_L X18D (.A(in), .Y(a18));
  MAJIxp5_ASAP7_75t_L X18 (.A(a18), .B(1'b0), .C(1'b1), .Y(y18));
  INVx1_ASAP7_75t_L X18L1 (.A(y18), .Y());

  INVx1_ASAP7_75t_L X19D (.A(in), .Y(a19));
  MAJIxp5_ASAP7_75t_L X19 (.A(a19), .B(1'b1), .C(1'b0), .Y(y19));
  INVx1_ASAP7_75t_L X19L1 (.A(y19), .Y());

  INVx1_ASAP7_75t_L X20D (.A(in), .Y(a20));
  MAJIxp5_ASAP7_75t_L X20 (.B(a20), .A(1'b0), .C(1'b1), .Y(y20));
  INVx1_ASAP7_75t_L X20L1 (.A(y20), .Y());

  INVx1_ASAP7_75t_L X21D (.A(in), .Y(a21));
  MAJIxp5_ASAP7_75t_L X21 (.B(a21), .A(1'b1), .C(1'b0), .Y(y21));
  INVx1_ASAP7_75t_L X21L1 (.A(y21), .Y());

  INVx1_ASAP7_75t_L X22D (.A(in), .Y(a22));
  MAJIxp5_ASAP7_75t_L X22 (.C(a22), .A(1'b0), .B(1'b1), .Y(y22));
  INVx1_ASAP7_75t_L X22L1 (.A(y22), .Y());

  INVx1_ASAP7_75t_L X23D (.A(in), .Y(a23));
  MAJIxp5_ASAP7_75t_L X23 (.C(a23), .A(1'b1), .B(1'b0), .Y(y23));
  INVx1_ASAP7_75t_L X23L1 (.A(y23), .Y());

  INVx1_ASAP7_75t_L X24D (.A(in), .Y(a24));
  XNOR2xp5_ASAP7_75t_L X24 (.A(a24), .B(1'b1), .Y(y24));
  INVx1_ASAP7_75t_L X24L1 (.A(y24), .Y());

  INVx1_ASAP7_75t_L X25D (.A(in), .Y(a25));
  XNOR2xp5_ASAP7_75t_L X25 (.A(a25), .B(1'b0), .Y(y25));
  INVx1_ASAP7_75t_L X25L1 (.A(y25), .Y());

  INVx1_ASAP7_75t_L X26D (.A(in), .Y(a26));
  XNOR2xp5_ASAP7_75t_L X26 (.B(a26), .A(1'b1), .Y(y26));
  INVx1_ASAP7_75t_L X26L1 (.A(y26), .Y());

  INVx1_ASAP7_75t_L X27D (.A(in), .Y(a27));
  XNOR2xp5_ASAP7_75t_L X27 (.B(a27), .A(1'b0), .Y(y27));
  INVx1_ASAP7_75t_L X27L1 (.A(y27), .Y());

  INVx1_ASAP7_75t_L X28D (.A(in), .Y(a28));
  NAND3xp33_ASAP7_75t_L X28 (.A(a28), .B(1'b1), .C(1'b1), .Y(y28));
  INVx1_ASAP7_75t_L X28L1 (.A(y28), .Y());

  INVx1_ASAP7_75t_L X29D (.A(in), .Y(a29));
  NAND3xp33_ASAP7_75t_L X29 (.B(a29), .A(1'b1), .C(1'b1), .Y(y29));
  INVx1_ASAP7_75t_L X29L1 (.A(y29), .Y());

  INVx1_ASAP7_75t_L X30D (.A(in), .Y(a30));
  NAND3xp33_ASAP7_75t_L X30 (.C(a30), .A(1'b1), .B(1'b1), .Y(y30));
  INVx1_ASAP7_75t_L X30L1 (.A(y30), .Y());

  INVx1_ASAP7_75t_L X31D (.A(in), .Y(a31));
  BUFx8_ASAP7_75t_L X31 (.A(a31), .Y(y31));
  INVx1_ASAP7_75t_L X31L1 (.A(y31), .Y());
  INVx1_ASAP7_75t_L X31L2 (.A(y31), .Y());
  INVx1_ASAP7_75t_L X31L3 (.A(y31), .Y());
  INVx1_ASAP7_75t_L X31L4 (.A(y31), .Y());

  INVx1_ASAP7_75t_L X32D (.A(in), .Y(a32));
  INVx1_ASAP7_75t_L X32 (.A(a32), .Y(y32));
  INVx1_ASAP7_75t_L X32L1 (.A(y32), .Y());

  INVx1_ASAP7_75t_L X33D (.A(in), .Y(a33));
  NAND2xp5_ASAP7_75t_L X33 (.A(a33), .B(1'b1), .Y(y33));
  INVx1_ASAP7_75t_L X33L1 (.A(y33), .Y());

  INVx1_ASAP7_75t_L X34D (.A(in), .Y(a34));
  NAND2xp5_ASAP7_75t_L X34 (.B(a34), .A(1'b1), .Y(y34));
  INVx1_ASAP7_75t_L X34L1 (.A(y34), .Y());

  INVx1_ASAP7_75t_L X35D (.A(in), .Y(a35));
  AOI22xp5_ASAP7_75t_L X35 (.A1(a35), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(y35));
  INVx1_ASAP7_75t_L X35L1 (.A(y35), .Y());
  INVx1_ASAP7_75t_L X35L2 (.A(y35), .Y());
  INVx1_ASAP7_75t_L X35L3 (.A(y35), .Y());
  INVx1_ASAP7_75t_L X35L4 (.A(y35), .Y());
  INVx1_ASAP7_75t_L X35L5 (.A(y35), .Y());
  INVx1_ASAP7_75t_L X35L6 (.A(y35), .Y());
  INVx1_ASAP7_75t_L X35L7 (.A(y35), .Y());
  INVx1_ASAP7_75t_L X35L8 (.A(y35), .Y());

  INVx1_ASAP7_75t_L X36D (.A(in), .Y(a36));
  AOI22xp5_ASAP7_75t_L X36 (.A1(a36), .A2(1'b1), .B1(1'b0), .B2(1'b1), .Y(y36));
  INVx1_ASAP7_75t_L X36L1 (.A(y36), .Y());
  INVx1_ASAP7_75t_L X36L2 (.A(y36), .Y());
  INVx1_ASAP7_75t_L X36L3 (.A(y36), .Y());
  INVx1_ASAP7_75t_L X36L4 (.A(y36), .Y());
  INVx1_ASAP7_75t_L X36L5 (.A(y36), .Y());
  INVx1_ASAP7_75t_L X36L6 (.A(y36), .Y());
  INVx1_ASAP7_75t_L X36L7 (.A(y36), .Y());
  INVx1_ASAP7_75t_L X36L8 (.A(y36), .Y());

  INVx1_ASAP7_75t_L X37D (.A(in), .Y(a37));
  AOI22xp5_ASAP7_75t_L X37 (.A1(a37), .A2(1'b1), .B1(1'b1), .B2(1'b0), .Y(y37));
  INVx1_ASAP7_75t_L X37L1 (.A(y37), .Y());
  INVx1_ASAP7_75t_L X37L2 (.A(y37), .Y());
  INVx1_ASAP7_75t_L X37L3 (.A(y37), .Y());
  INVx1_ASAP7_75t_L X37L4 (.A(y37), .Y());
  INVx1_ASAP7_75t_L X37L5 (.A(y37), .Y());
  INVx1_ASAP7_75t_L X37L6 (.A(y37), .Y());
  INVx1_ASAP7_75t_L X37L7 (.A(y37), .Y());
  INVx1_ASAP7_75t_L X37L8 (.A(y37), .Y());

  INVx1_ASAP7_75t_L X38D (.A(in), .Y(a38));
  AOI22xp5_ASAP7_75t_L X38 (.A2(a38), .A1(1'b1), .B1(1'b0), .B2(1'b0), .Y(y38));
  INVx1_ASAP7_75t_L X38L1 (.A(y38), .Y());
  INVx1_ASAP7_75t_L X38L2 (.A(y38), .Y());
  INVx1_ASAP7_75t_L X38L3 (.A(y38), .Y());
  INVx1_ASAP7_75t_L X38L4 (.A(y38), .Y());
  INVx1_ASAP7_75t_L X38L5 (.A(y38), .Y());
  INVx1_ASAP7_75t_L X38L6 (.A(y38), .Y());
  INVx1_ASAP7_75t_L X38L7 (.A(y38), .Y());
  INVx1_ASAP7_75t_L X38L8 (.A(y38), .Y());

  INVx1_ASAP7_75t_L X39D (.A(in), .Y(a39));
  AOI22xp5_ASAP7_75t_L X39 (.A2(a39), .A1(1'b1), .B1(1'b0), .B2(1'b1), .Y(y39));
  INVx1_ASAP7_75t_L X39L1 (.A(y39), .Y());
  INVx1_ASAP7_75t_L X39L2 (.A(y39), .Y());
  INVx1_ASAP7_75t_L X39L3 (.A(y39), .Y());
  INVx1_ASAP7_75t_L X39L4 (.A(y39), .Y());
  INVx1_ASAP7_75t_L X39L5 (.A(y39), .Y());
  INVx1_ASAP7_75t_L X39L6 (.A(y39), .Y());
  INVx1_ASAP7_75t_L X39L7 (.A(y39), .Y());
  INVx1_ASAP7_75t_L X39L8 (.A(y39), .Y());

  INVx1_ASAP7_75t_L X40D (.A(in), .Y(a40));
  AOI22xp5_ASAP7_75t_L X40 (.A2(a40), .A1(1'b1), .B1(1'b1), .B2(1'b0), .Y(y40));
  INVx1_ASAP7_75t_L X40L1 (.A(y40), .Y());
  INVx1_ASAP7_75t_L X40L2 (.A(y40), .Y());
  INVx1_ASAP7_75t_L X40L3 (.A(y40), .Y());
  INVx1_ASAP7_75t_L X40L4 (.A(y40), .Y());
  INVx1_ASAP7_75t_L X40L5 (.A(y40), .Y());
  INVx1_ASAP7_75t_L X40L6 (.A(y40), .Y());
  INVx1_ASAP7_75t_L X40L7 (.A(y40), .Y());
  INVx1_ASAP7_75t_L X40L8 (.A(y40), .Y());

  INVx1_ASAP7_75t_L X41D (.A(in), .Y(a41));
  AOI22xp5_ASAP7_75t_L X41 (.B1(a41), .A1(1'b0), .A2(1'b0), .B2(1'b1), .Y(y41));
  INVx1_ASAP7_75t_L X41L1 (.A(y41), .Y());
  INVx1_ASAP7_75t_L X41L2 (.A(y41), .Y());
  INVx1_ASAP7_75t_L X41L3 (.A(y41), .Y());
  INVx1_ASAP7_75t_L X41L4 (.A(y41), .Y());
  INVx1_ASAP7_75t_L X41L5 (.A(y41), .Y());
  INVx1_ASAP7_75t_L X41L6 (.A(y41), .Y());
  INVx1_ASAP7_75t_L X41L7 (.A(y41), .Y());
  INVx1_ASAP7_75t_L X41L8 (.A(y41), .Y());

  INVx1_ASAP7_75t_L X42D (.A(in), .Y(a42));
  AOI22xp5_ASAP7_75t_L X42 (.B1(a42), .A1(1'b0), .A2(1'b1), .B2(1'b1), .Y(y42));
  INVx1_ASAP7_75t_L X42L1 (.A(y42), .Y());
  INVx1_ASAP7_75t_L X42L2 (.A(y42), .Y());
  INVx1_ASAP7_75t_L X42L3 (.A(y42), .Y());
  INVx1_ASAP7_75t_L X42L4 (.A(y42), .Y());
  INVx1_ASAP7_75t_L X42L5 (.A(y42), .Y());
  INVx1_ASAP7_75t_L X42L6 (.A(y42), .Y());
  INVx1_ASAP7_75t_L X42L7 (.A(y42), .Y());
  INVx1_ASAP7_75t_L X42L8 (.A(y42), .Y());

  INVx1_ASAP7_75t_L X43D (.A(in), .Y(a43));
  AOI22xp5_ASAP7_75t_L X43 (.B1(a43), .A1(1'b1), .A2(1'b0), .B2(1'b1), .Y(y43));
  INVx1_ASAP7_75t_L X43L1 (.A(y43), .Y());
  INVx1_ASAP7_75t_L X43L2 (.A(y43), .Y());
  INVx1_ASAP7_75t_L X43L3 (.A(y43), .Y());
  INVx1_ASAP7_75t_L X43L4 (.A(y43), .Y());
  INVx1_ASAP7_75t_L X43L5 (.A(y43), .Y());
  INVx1_ASAP7_75t_L X43L6 (.A(y43), .Y());
  INVx1_ASAP7_75t_L X43L7 (.A(y43), .Y());
  INVx1_ASAP7_75t_L X43L8 (.A(y43), .Y());

  INVx1_ASAP7_75t_L X44D (.A(in), .Y(a44));
  AOI22xp5_ASAP7_75t_L X44 (.B2(a44), .A1(1'b0), .A2(1'b0), .B1(1'b1), .Y(y44));
  INVx1_ASAP7_75t_L X44L1 (.A(y44), .Y());
  INVx1_ASAP7_75t_L X44L2 (.A(y44), .Y());
  INVx1_ASAP7_75t_L X44L3 (.A(y44), .Y());
  INVx1_ASAP7_75t_L X44L4 (.A(y44), .Y());
  INVx1_ASAP7_75t_L X44L5 (.A(y44), .Y());
  INVx1_ASAP7_75t_L X44L6 (.A(y44), .Y());
  INVx1_ASAP7_75t_L X44L7 (.A(y44), .Y());
  INVx1_ASAP7_75t_L X44L8 (.A(y44), .Y());

  INVx1_ASAP7_75t_L X45D (.A(in), .Y(a45));
  AOI22xp5_ASAP7_75t_L X45 (.B2(a45), .A1(1'b0), .A2(1'b1), .B1(1'b1), .Y(y45));
  INVx1_ASAP7_75t_L X45L1 (.A(y45), .Y());
  INVx1_ASAP7_75t_L X45L2 (.A(y45), .Y());
  INVx1_ASAP7_75t_L X45L3 (.A(y45), .Y());
  INVx1_ASAP7_75t_L X45L4 (.A(y45), .Y());
  INVx1_ASAP7_75t_L X45L5 (.A(y45), .Y());
  INVx1_ASAP7_75t_L X45L6 (.A(y45), .Y());
  INVx1_ASAP7_75t_L X45L7 (.A(y45), .Y());
  INVx1_ASAP7_75t_L X45L8 (.A(y45), .Y());

  INVx1_ASAP7_75t_L X46D (.A(in), .Y(a46));
  AOI22xp5_ASAP7_75t_L X46 (.B2(a46), .A1(1'b1), .A2(1'b0), .B1(1'b1), .Y(y46));
  INVx1_ASAP7_75t_L X46L1 (.A(y46), .Y());
  INVx1_ASAP7_75t_L X46L2 (.A(y46), .Y());
  INVx1_ASAP7_75t_L X46L3 (.A(y46), .Y());
  INVx1_ASAP7_75t_L X46L4 (.A(y46), .Y());
  INVx1_ASAP7_75t_L X46L5 (.A(y46), .Y());
  INVx1_ASAP7_75t_L X46L6 (.A(y46), .Y());
  INVx1_ASAP7_75t_L X46L7 (.A(y46), .Y());
  INVx1_ASAP7_75t_L X46L8 (.A(y46), .Y());

  INVx1_ASAP7_75t_L X47D (.A(in), .Y(a47));
  OAI21xp5_ASAP7_75t_L X47 (.A1(a47), .A2(1'b0), .B(1'b1), .Y(y47));
  INVx1_ASAP7_75t_L X47L1 (.A(y47), .Y());
  INVx1_ASAP7_75t_L X47L2 (.A(y47), .Y());
  INVx1_ASAP7_75t_L X47L3 (.A(y47), .Y());
  INVx1_ASAP7_75t_L X47L4 (.A(y47), .Y());
  INVx1_ASAP7_75t_L X47L5 (.A(y47), .Y());
  INVx1_ASAP7_75t_L X47L6 (.A(y47), .Y());
  INVx1_ASAP7_75t_L X47L7 (.A(y47), .Y());
  INVx1_ASAP7_75t_L X47L8 (.A(y47), .Y());

  INVx1_ASAP7_75t_L X48D (.A(in), .Y(a48));
  OAI21xp5_ASAP7_75t_L X48 (.A2(a48), .A1(1'b0), .B(1'b1), .Y(y48));
  INVx1_ASAP7_75t_L X48L1 (.A(y48), .Y());
  INVx1_ASAP7_75t_L X48L2 (.A(y48), .Y());
  INVx1_ASAP7_75t_L X48L3 (.A(y48), .Y());
  INVx1_ASAP7_75t_L X48L4 (.A(y48), .Y());
  INVx1_ASAP7_75t_L X48L5 (.A(y48), .Y());
  INVx1_ASAP7_75t_L X48L6 (.A(y48), .Y());
  INVx1_ASAP7_75t_L X48L7 (.A(y48), .Y());
  INVx1_ASAP7_75t_L X48L8 (.A(y48), .Y());

  INVx1_ASAP7_75t_L X49D (.A(in), .Y(a49));
  OAI21xp5_ASAP7_75t_L X49 (.B(a49), .A1(1'b0), .A2(1'b1), .Y(y49));
  INVx1_ASAP7_75t_L X49L1 (.A(y49), .Y());
  INVx1_ASAP7_75t_L X49L2 (.A(y49), .Y());
  INVx1_ASAP7_75t_L X49L3 (.A(y49), .Y());
  INVx1_ASAP7_75t_L X49L4 (.A(y49), .Y());
  INVx1_ASAP7_75t_L X49L5 (.A(y49), .Y());
  INVx1_ASAP7_75t_L X49L6 (.A(y49), .Y());
  INVx1_ASAP7_75t_L X49L7 (.A(y49), .Y());
  INVx1_ASAP7_75t_L X49L8 (.A(y49), .Y());

  INVx1_ASAP7_75t_L X50D (.A(in), .Y(a50));
  OAI21xp5_ASAP7_75t_L X50 (.B(a50), .A1(1'b1), .A2(1'b0), .Y(y50));
  INVx1_ASAP7_75t_L X50L1 (.A(y50), .Y());
  INVx1_ASAP7_75t_L X50L2 (.A(y50), .Y());
  INVx1_ASAP7_75t_L X50L3 (.A(y50), .Y());
  INVx1_ASAP7_75t_L X50L4 (.A(y50), .Y());
  INVx1_ASAP7_75t_L X50L5 (.A(y50), .Y());
  INVx1_ASAP7_75t_L X50L6 (.A(y50), .Y());
  INVx1_ASAP7_75t_L X50L7 (.A(y50), .Y());
  INVx1_ASAP7_75t_L X50L8 (.A(y50), .Y());

  INVx1_ASAP7_75t_L X51D (.A(in), .Y(a51));
  OAI21xp5_ASAP7_75t_L X51 (.B(a51), .A1(1'b1), .A2(1'b1), .Y(y51));
  INVx1_ASAP7_75t_L X51L1 (.A(y51), .Y());
  INVx1_ASAP7_75t_L X51L2 (.A(y51), .Y());
  INVx1_ASAP7_75t_L X51L3 (.A(y51), .Y());
  INVx1_ASAP7_75t_L X51L4 (.A(y51), .Y());
  INVx1_ASAP7_75t_L X51L5 (.A(y51), .Y());
  INVx1_ASAP7_75t_L X51L6 (.A(y51), .Y());
  INVx1_ASAP7_75t_L X51L7 (.A(y51), .Y());
  INVx1_ASAP7_75t_L X51L8 (.A(y51), .Y());

  INVx1_ASAP7_75t_L X52D (.A(in), .Y(a52));
  MAJIxp5_ASAP7_75t_L X52 (.A(a52), .B(1'b0), .C(1'b1), .Y(y52));
  INVx1_ASAP7_75t_L X52L1 (.A(y52), .Y());
  INVx1_ASAP7_75t_L X52L2 (.A(y52), .Y());
  INVx1_ASAP7_75t_L X52L3 (.A(y52), .Y());
  INVx1_ASAP7_75t_L X52L4 (.A(y52), .Y());
  INVx1_ASAP7_75t_L X52L5 (.A(y52), .Y());
  INVx1_ASAP7_75t_L X52L6 (.A(y52), .Y());
  INVx1_ASAP7_75t_L X52L7 (.A(y52), .Y());
  INVx1_ASAP7_75t_L X52L8 (.A(y52), .Y());

  INVx1_ASAP7_75t_L X53D (.A(in), .Y(a53));
  MAJIxp5_ASAP7_75t_L X53 (.A(a53), .B(1'b1), .C(1'b0), .Y(y53));
  INVx1_ASAP7_75t_L X53L1 (.A(y53), .Y());
  INVx1_ASAP7_75t_L X53L2 (.A(y53), .Y());
  INVx1_ASAP7_75t_L X53L3 (.A(y53), .Y());
  INVx1_ASAP7_75t_L X53L4 (.A(y53), .Y());
  INVx1_ASAP7_75t_L X53L5 (.A(y53), .Y());
  INVx1_ASAP7_75t_L X53L6 (.A(y53), .Y());
  INVx1_ASAP7_75t_L X53L7 (.A(y53), .Y());
  INVx1_ASAP7_75t_L X53L8 (.A(y53), .Y());

  INVx1_ASAP7_75t_L X54D (.A(in), .Y(a54));
  MAJIxp5_ASAP7_75t_L X54 (.B(a54), .A(1'b0), .C(1'b1), .Y(y54));
  INVx1_ASAP7_75t_L X54L1 (.A(y54), .Y());
  INVx1_ASAP7_75t_L X54L2 (.A(y54), .Y());
  INVx1_ASAP7_75t_L X54L3 (.A(y54), .Y());
  INVx1_ASAP7_75t_L X54L4 (.A(y54), .Y());
  INVx1_ASAP7_75t_L X54L5 (.A(y54), .Y());
  INVx1_ASAP7_75t_L X54L6 (.A(y54), .Y());
  INVx1_ASAP7_75t_L X54L7 (.A(y54), .Y());
  INVx1_ASAP7_75t_L X54L8 (.A(y54), .Y());

  INVx1_ASAP7_75t_L X55D (.A(in), .Y(a55));
  MAJIxp5_ASAP7_75t_L X55 (.B(a55), .A(1'b1), .C(1'b0), .Y(y55));
  INVx1_ASAP7_75t_L X55L1 (.A(y55), .Y());
  INVx1_ASAP7_75t_L X55L2 (.A(y55), .Y());
  INVx1_ASAP7_75t_L X55L3 (.A(y55), .Y());
  INVx1_ASAP7_75t_L X55L4 (.A(y55), .Y());
  INVx1_ASAP7_75t_L X55L5 (.A(y55), .Y());
  INVx1_ASAP7_75t_L X55L6 (.A(y55), .Y());
  INVx1_ASAP7_75t_L X55L7 (.A(y55), .Y());
  INVx1_ASAP7_75t_L X55L8 (.A(y55), .Y());

  INVx1_ASAP7_75t_L X56D (.A(in), .Y(a56));
  MAJIxp5_ASAP7_75t_L X56 (.C(a56), .A(1'b0), .B(1'b1), .Y(y56));
  INVx1_ASAP7_75t_L X56L1 (.A(y56), .Y());
  INVx1_ASAP7_75t_L X56L2 (.A(y56), .Y());
  INVx1_ASAP7_75t_L X56L3 (.A(y56), .Y());
  INVx1_ASAP7_75t_L X56L4 (.A(y56), .Y());
  INVx1_ASAP7_75t_L X56L5 (.A(y56), .Y());
  INVx1_ASAP7_75t_L X56L6 (.A(y56), .Y());
  INVx1_ASAP7_75t_L X56L7 (.A(y56), .Y());
  INVx1_ASAP7_75t_L X56L8 (.A(y56), .Y());

  INVx1_ASAP7_75t_L X57D (.A(in), .Y(a57));
  MAJIxp5_ASAP7_75t_L X57 (.C(a57), .A(1'b1), .B(1'b0), .Y(y57));
  INVx1_ASAP7_75t_L X57L1 (.A(y57), .Y());
  INVx1_ASAP7_75t_L X57L2 (.A(y57), .Y());
  INVx1_ASAP7_75t_L X57L3 (.A(y57), .Y());
  INVx1_ASAP7_75t_L X57L4 (.A(y57), .Y());
  INVx1_ASAP7_75t_L X57L5 (.A(y57), .Y());
  INVx1_ASAP7_75t_L X57L6 (.A(y57), .Y());
  INVx1_ASAP7_75t_L X57L7 (.A(y57), .Y());
  INVx1_ASAP7_75t_L X57L8 (.A(y57), .Y());

  INVx1_ASAP7_75t_L X58D (.A(in), .Y(a58));
  XNOR2xp5_ASAP7_75t_L X58 (.A(a58), .B(1'b1), .Y(y58));
  INVx1_ASAP7_75t_L X58L1 (.A(y58), .Y());
  INVx1_ASAP7_75t_L X58L2 (.A(y58), .Y());
  INVx1_ASAP7_75t_L X58L3 (.A(y58), .Y());
  INVx1_ASAP7_75t_L X58L4 (.A(y58), .Y());
  INVx1_ASAP7_75t_L X58L5 (.A(y58), .Y());
  INVx1_ASAP7_75t_L X58L6 (.A(y58), .Y());
  INVx1_ASAP7_75t_L X58L7 (.A(y58), .Y());
  INVx1_ASAP7_75t_L X58L8 (.A(y58), .Y());

  INVx1_ASAP7_75t_L X59D (.A(in), .Y(a59));
  XNOR2xp5_ASAP7_75t_L X59 (.A(a59), .B(1'b0), .Y(y59));
  INVx1_ASAP7_75t_L X59L1 (.A(y59), .Y());
  INVx1_ASAP7_75t_L X59L2 (.A(y59), .Y());
  INVx1_ASAP7_75t_L X59L3 (.A(y59), .Y());
  INVx1_ASAP7_75t_L X59L4 (.A(y59), .Y());
  INVx1_ASAP7_75t_L X59L5 (.A(y59), .Y());
  INVx1_ASAP7_75t_L X59L6 (.A(y59), .Y());
  INVx1_ASAP7_75t_L X59L7 (.A(y59), .Y());
  INVx1_ASAP7_75t_L X59L8 (.A(y59), .Y());

  INVx1_ASAP7_75t_L X60D (.A(in), .Y(a60));
  XNOR2xp5_ASAP7_75t_L X60 (.B(a60), .A(1'b1), .Y(y60));
  INVx1_ASAP7_75t_L X60L1 (.A(y60), .Y());
  INVx1_ASAP7_75t_L X60L2 (.A(y60), .Y());
  INVx1_ASAP7_75t_L X60L3 (.A(y60), .Y());
  INVx1_ASAP7_75t_L X60L4 (.A(y60), .Y());
  INVx1_ASAP7_75t_L X60L5 (.A(y60), .Y());
  INVx1_ASAP7_75t_L X60L6 (.A(y60), .Y());
  INVx1_ASAP7_75t_L X60L7 (.A(y60), .Y());
  INVx1_ASAP7_75t_L X60L8 (.A(y60), .Y());

  INVx1_ASAP7_75t_L X61D (.A(in), .Y(a61));
  XNOR2xp5_ASAP7_75t_L X61 (.B(a61), .A(1'b0), .Y(y61));
  INVx1_ASAP7_75t_L X61L1 (.A(y61), .Y());
  INVx1_ASAP7_75t_L X61L2 (.A(y61), .Y());
  INVx1_ASAP7_75t_L X61L3 (.A(y61), .Y());
  INVx1_ASAP7_75t_L X61L4 (.A(y61), .Y());
  INVx1_ASAP7_75t_L X61L5 (.A(y61), .Y());
  INVx1_ASAP7_75t_L X61L6 (.A(y61), .Y());
  INVx1_ASAP7_75t_L X61L7 (.A(y61), .Y());
  INVx1_ASAP7_75t_L X61L8 (.A(y61), .Y());

  INVx1_ASAP7_75t_L X62D (.A(in), .Y(a62));
  NAND3xp33_ASAP7_75t_L X62 (.A(a62), .B(1'b1), .C(1'b1), .Y(y62));
  INVx1_ASAP7_75t_L X62L1 (.A(y62), .Y());
  INVx1_ASAP7_75t_L X62L2 (.A(y62), .Y());
  INVx1_ASAP7_75t_L X62L3 (.A(y62), .Y());
  INVx1_ASAP7_75t_L X62L4 (.A(y62), .Y());
  INVx1_ASAP7_75t_L X62L5 (.A(y62), .Y());
  INVx1_ASAP7_75t_L X62L6 (.A(y62), .Y());
  INVx1_ASAP7_75t_L X62L7 (.A(y62), .Y());
  INVx1_ASAP7_75t_L X62L8 (.A(y62), .Y());

  INVx1_ASAP7_75t_L X63D (.A(in), .Y(a63));
  NAND3xp33_ASAP7_75t_L X63 (.B(a63), .A(1'b1), .C(1'b1), .Y(y63));
  INVx1_ASAP7_75t_L X63L1 (.A(y63), .Y());
  INVx1_ASAP7_75t_L X63L2 (.A(y63), .Y());
  INVx1_ASAP7_75t_L X63L3 (.A(y63), .Y());
  INVx1_ASAP7_75t_L X63L4 (.A(y63), .Y());
  INVx1_ASAP7_75t_L X63L5 (.A(y63), .Y());
  INVx1_ASAP7_75t_L X63L6 (.A(y63), .Y());
  INVx1_ASAP7_75t_L X63L7 (.A(y63), .Y());
  INVx1_ASAP7_75t_L X63L8 (.A(y63), .Y());

  INVx1_ASAP7_75t_L X64D (.A(in), .Y(a64));
  NAND3xp33_ASAP7_75t_L X64 (.C(a64), .A(1'b1), .B(1'b1), .Y(y64));
  INVx1_ASAP7_75t_L X64L1 (.A(y64), .Y());
  INVx1_ASAP7_75t_L X64L2 (.A(y64), .Y());
  INVx1_ASAP7_75t_L X64L3 (.A(y64), .Y());
  INVx1_ASAP7_75t_L X64L4 (.A(y64), .Y());
  INVx1_ASAP7_75t_L X64L5 (.A(y64), .Y());
  INVx1_ASAP7_75t_L X64L6 (.A(y64), .Y());
  INVx1_ASAP7_75t_L X64L7 (.A(y64), .Y());
  INVx1_ASAP7_75t_L X64L8 (.A(y64), .Y());

  INVx1_ASAP7_75t_L X65D (.A(in), .Y(a65));
  BUFx8_ASAP7_75t_L X65 (.A(a65), .Y(y65));
  INVx1_ASAP7_75t_L X65L1 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L2 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L3 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L4 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L5 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L6 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L7 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L8 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L9 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L10 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L11 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L12 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L13 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L14 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L15 (.A(y65), .Y());
  INVx1_ASAP7_75t_L X65L16 (.A(y65), .Y());

  INVx1_ASAP7_75t_L X66D (.A(in), .Y(a66));
  INVx1_ASAP7_75t_L X66 (.A(a66), .Y(y66));
  INVx1_ASAP7_75t_L X66L1 (.A(y66), .Y());
  INVx1_ASAP7_75t_L X66L2 (.A(y66), .Y());
  INVx1_ASAP7_75t_L X66L3 (.A(y66), .Y());
  INVx1_ASAP7_75t_L X66L4 (.A(y66), .Y());
  INVx1_ASAP7_75t_L X66L5 (.A(y66), .Y());
  INVx1_ASAP7_75t_L X66L6 (.A(y66), .Y());
  INVx1_ASAP7_75t_L X66L7 (.A(y66), .Y());
  INVx1_ASAP7_75t_L X66L8 (.A(y66), .Y());

  INVx1_ASAP7_75t_L X67D (.A(in), .Y(a67));
  NAND2xp5_ASAP7_75t_L X67 (.A(a67), .B(1'b1), .Y(y67));
  INVx1_ASAP7_75t_L X67L1 (.A(y67), .Y());
  INVx1_ASAP7_75t_L X67L2 (.A(y67), .Y());
  INVx1_ASAP7_75t_L X67L3 (.A(y67), .Y());
  INVx1_ASAP7_75t_L X67L4 (.A(y67), .Y());
  INVx1_ASAP7_75t_L X67L5 (.A(y67), .Y());
  INVx1_ASAP7_75t_L X67L6 (.A(y67), .Y());
  INVx1_ASAP7_75t_L X67L7 (.A(y67), .Y());
  INVx1_ASAP7_75t_L X67L8 (.A(y67), .Y());

  INVx1_ASAP7_75t_L X68D (.A(in), .Y(a68));
  NAND2xp5_ASAP7_75t_L X68 (.B(a68), .A(1'b1), .Y(y68));
  INVx1_ASAP7_75t_L X68L1 (.A(y68), .Y());
  INVx1_ASAP7_75t_L X68L2 (.A(y68), .Y());
  INVx1_ASAP7_75t_L X68L3 (.A(y68), .Y());
  INVx1_ASAP7_75t_L X68L4 (.A(y68), .Y());
  INVx1_ASAP7_75t_L X68L5 (.A(y68), .Y());
  INVx1_ASAP7_75t_L X68L6 (.A(y68), .Y());
  INVx1_ASAP7_75t_L X68L7 (.A(y68), .Y());
  INVx1_ASAP7_75t_L X68L8 (.A(y68), .Y());
endmodule
