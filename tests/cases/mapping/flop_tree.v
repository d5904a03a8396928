// AOI pair into a flop with an active-low clear
module flop_tree (
    input  clk, reset_n, a, b, c, d, e,
    output reg q
);
    // Combine the inputs
    wire p = ~((a & b) | c);

    // Register the second level
    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            q <= 1'b0;
        else
            q <= ~((d & e) | p);
endmodule
