/* the NAND2 comes first, so the reader must order the instances itself */
module chain (a, b, y);
  input a;
  input b;
  output y;
  wire inverted;
  fl_nand2_atop u_nand (
    .A(inverted),
    .B(b),
    .Y(y)
  );
  fl_inv u_inv (
    .A(a),
    .Y(inverted)
  );
endmodule
