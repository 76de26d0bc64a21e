module bus (a, y);
  input [1:0] a;
  output [1:0] y;
  fl_inv u_high (.A(a[1]), .Y(y[1]));
  fl_inv u_low (.A(a[0]), .Y(y[0]));
endmodule
