// Gate netlist for the SDF round trip: one register to another through two inverters
module chain (clk, d, q);
  input clk;
  input d;
  output q;
  wire launch_q;
  wire first_y;
  wire second_y;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(launch_q));
  sky130_fd_sc_hd__inv_1 first (.A(launch_q), .Y(first_y));
  sky130_fd_sc_hd__inv_1 second (.A(first_y), .Y(second_y));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(second_y), .Q(q));
endmodule
