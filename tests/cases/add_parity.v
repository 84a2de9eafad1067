// Combinational design for the mapping test of a library that holds no register: the accumulator's adder and parity.
module add_parity (
    input  wire [3:0] total,
    input  wire [3:0] data,
    input  wire       select,
    output wire [3:0] sum,
    output wire       parity
);
    wire [3:0] addend = select ? data : ~data;

    assign sum    = total + addend;
    assign parity = ^(total & data);
endmodule
