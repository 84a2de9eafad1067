// Gate netlist for the SDF round trip with an inverter off the worst path: the launch register drives the two
// inverters to capture and, through spur alone, the register spare
module spur (clk, d, q, r);
  input clk;
  input d;
  output q;
  output r;
  wire launch_q;
  wire first_y;
  wire second_y;
  wire spur_y;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(launch_q));
  sky130_fd_sc_hd__inv_1 first (.A(launch_q), .Y(first_y));
  sky130_fd_sc_hd__inv_1 second (.A(first_y), .Y(second_y));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(second_y), .Q(q));
  sky130_fd_sc_hd__inv_1 spur (.A(launch_q), .Y(spur_y));
  sky130_fd_sc_hd__dfxtp_1 spare (.CLK(clk), .D(spur_y), .Q(r));
endmodule
