module loop (a, y);
  input a;
  output y;
  wire back;
  fl_nand2_atop u_first (.A(a), .B(back), .Y(y));
  fl_inv u_second (.A(y), .Y(back));
endmodule
