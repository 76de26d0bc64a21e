/* one fl_o21ai_parfoot, whose B1 arc has the side states 01, 10 and 11 of A1 A2 */
module o21ai (a1, a2, b1, y);
  input a1;
  input a2;
  input b1;
  output y;
  fl_o21ai_parfoot u_o21ai (
    .A1(a1),
    .A2(a2),
    .B1(b1),
    .Y(y)
  );
endmodule
