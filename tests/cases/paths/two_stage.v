/* an inverter into pin A of a NAND2, for the two-stage path and the OpenSTA report */
module two_stage (a, b, y);
  input a;
  input b;
  output y;
  wire inverted;
  fl_inv u_inv (
    .A(a),
    .Y(inverted)
  );
  fl_nand2_atop u_nand (
    .A(inverted),
    .B(b),
    .Y(y)
  );
endmodule
