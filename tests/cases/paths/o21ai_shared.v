/* one fl_o21ai_parfoot with A1 and A2 on one net, so that B1 sees only the side state 11 */
module o21ai_shared (a, b1, y);
  input a;
  input b1;
  output y;
  fl_o21ai_parfoot u_o21ai (
    .A1(a),
    .A2(a),
    .B1(b1),
    .Y(y)
  );
endmodule
