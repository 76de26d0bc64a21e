module missing_cell (a, b, y);
  input a;
  input b;
  output y;
  fl_nand9 u_nand (.A(a), .B(b), .Y(y));
endmodule
