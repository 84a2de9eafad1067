// Small design for the OpenSTA path tests: registered 3-bit operands added into a register with an active-low reset
module add3 (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [2:0] a,
    input  wire [2:0] b,
    output reg  [3:0] sum
);
    reg [2:0] a_q;
    reg [2:0] b_q;

    always @(posedge clk) begin
        a_q <= a;
        b_q <= b;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sum <= 4'd0;
        else
            sum <= a_q + b_q;
    end
endmodule
