// Small design for the mapping test: a registered 4-bit accumulator with a parity output.
module accumulate (
    input  wire       clk,
    input  wire [3:0] data,
    input  wire       select,
    output reg  [3:0] total,
    output reg        parity
);
    wire [3:0] addend = select ? data : ~data;

    always @(posedge clk) begin
        total  <= total + addend;
        parity <= ^(total & data);
    end
endmodule
