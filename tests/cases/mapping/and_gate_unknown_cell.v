module and_gate(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  fl_and2 _1_ (
    .A(a),
    .B(b),
    .Y(y)
  );
endmodule
