module comparator (
    input  [1:0] a,
    input  [1:0] b,
    output       equal,
    output       greater,
    output       less
);
    wire high_equal = ~(a[1] ^ b[1]);
    wire low_equal = ~(a[0] ^ b[0]);

    assign equal = high_equal & low_equal;
    assign greater = (a[1] & ~b[1]) | (high_equal & a[0] & ~b[0]);
    assign less = ~equal & ~greater;
endmodule
