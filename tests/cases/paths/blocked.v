/* a reaches pin A of the NAND2 through an inverter and pin B directly, so y never moves */
module blocked (a, y);
  input a;
  output y;
  wire inverted;
  fl_inv u_inv (
    .A(a),
    .Y(inverted)
  );
  fl_nand2_atop u_nand (
    .A(inverted),
    .B(a),
    .Y(y)
  );
endmodule
