// Gate netlist for the SDF round trip through an xor2, whose A to X arc is positive unate where B is low and
// negative unate where B is high
module binate (clk, a, b, q);
  input clk;
  input a;
  input b;
  output q;
  wire launch_q;
  wire side_q;
  wire mix_x;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(a), .Q(launch_q));
  sky130_fd_sc_hd__dfxtp_1 side (.CLK(clk), .D(b), .Q(side_q));
  sky130_fd_sc_hd__xor2_1 mix (.A(launch_q), .B(side_q), .X(mix_x));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(mix_x), .Q(q));
endmodule
