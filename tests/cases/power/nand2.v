module nand2 (a, b, y);
  input a;
  input b;
  output y;
  fl_nand2_atop u_nand (.A(a), .B(b), .Y(y));
endmodule
