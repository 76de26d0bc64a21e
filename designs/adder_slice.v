module adder_slice (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    output [3:0] sum,
    output       carry_out
);
    wire [4:0] carry;

    assign carry[0] = carry_in;

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : stage
            wire half = a[bit_index] ^ b[bit_index];
            assign sum[bit_index] = half ^ carry[bit_index];
            assign carry[bit_index + 1] = (a[bit_index] & b[bit_index]) | (half & carry[bit_index]);
        end
    endgenerate

    assign carry_out = carry[4];
endmodule
