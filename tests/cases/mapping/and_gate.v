module and_gate(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire _0_;
  fl_nand2_atop _1_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  fl_inv _2_ (
    .A(_0_),
    .Y(y)
  );
endmodule
