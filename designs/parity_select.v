module parity_select (
    input  [3:0] first,
    input  [3:0] second,
    input        choose_second,
    output [3:0] word,
    output       parity
);
    assign word = choose_second ? second : first;
    assign parity = ^word;
endmodule
