module undriven (a, y);
  input a;
  output y;
  wire floating;
  fl_nand2_atop u_nand (.A(a), .B(floating), .Y(y));
endmodule
