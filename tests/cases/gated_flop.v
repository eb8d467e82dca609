// gated_flop.v : a flop behind an AND gate, which a flop-only library leaves unmapped
module gated_flop (input wire clk, input wire rst_n, input wire a, input wire b, output reg q);
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= 1'b0;
        else
            q <= a & b;
endmodule
