// ------------------------------------------------------------------
// usage_mixed_rtl.v : usage_mixed before synthesis
// ------------------------------------------------------------------
module usage_mixed (
    input  wire clk,
    input  wire rst_n,
    input  wire a,
    input  wire b,
    input  wire en_n,
    output reg  q,
    output wire y
);
    reg q1;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q1 <= 1'b0;
        else
            q1 <= a ^ b;

    // latch, open while en_n is low
    always @*
        if (!rst_n)
            q = 1'b0;
        else if (!en_n)
            q = ~q1;

    assign y = ~(q1 & a);
endmodule
