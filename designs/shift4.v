// ------------------------------------------------------------------
// shift4.v : four-stage shift register with active-low reset
// ------------------------------------------------------------------
module shift4 (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       d,
    output wire [3:0] q
);
    reg [3:0] stage;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            stage <= 4'b0000;
        else
            stage <= {stage[2:0], d};

    assign q = stage;
endmodule
