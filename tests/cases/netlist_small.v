module small(A, B, Y, Z, Q);
  input A;
  wire A;
  input [1:0] B;
  wire [1:0] B;
  output Y;
  wire Y;
  output Z;
  wire Z;
  output Q;
  wire Q;
  wire _0_;
  sg13g2_nand2_1 _1_ (
    .Y(_0_),
    .B(B[1]),
    .A(A)
  );
  sg13g2_inv_1 _2_ (
    .A(_0_),
    .Y(Y)
  );
  assign Z = A;
  assign Q = Y;
endmodule
