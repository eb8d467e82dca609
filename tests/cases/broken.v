// broken.v : a module that does not parse, for mapping tests
module broken (input wire a, output wire y;
    assign y = a
endmodule
