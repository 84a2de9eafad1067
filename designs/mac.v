// Multiply-accumulate: registered operands and product, the product added to an accumulator with an active-low reset
module mac #(
    parameter WIDTH = 6,
    parameter ACC = 16
) (
    input  wire             clk,
    input  wire             rst_n,
    input  wire [WIDTH-1:0] a,
    input  wire [WIDTH-1:0] b,
    output reg  [ACC-1:0]   acc
);
    reg [WIDTH-1:0] a_q;
    reg [WIDTH-1:0] b_q;
    reg [2*WIDTH-1:0] product;

    always @(posedge clk) begin
        a_q <= a;
        b_q <= b;
        product <= a_q * b_q;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            acc <= {ACC{1'b0}};
        else
            acc <= acc + product;
    end
endmodule
