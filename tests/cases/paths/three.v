module path_three (
  victim_in,
  aggr1_in,
  aggr2_in,
  victim_out,
  aggr1_out,
  aggr2_out
);
  input victim_in;
  input aggr1_in;
  input aggr2_in;
  output victim_out;
  output aggr1_out;
  output aggr2_out;

  wire victim;
  wire aggr1;
  wire aggr2;

  sky130_fd_sc_hd__buf_1 victim_drv (.A(victim_in), .X(victim));
  sky130_fd_sc_hd__buf_4 victim_rcv (.A(victim), .X(victim_out));

  sky130_fd_sc_hd__buf_2 aggr1_drv (.A(aggr1_in), .X(aggr1));
  sky130_fd_sc_hd__buf_1 aggr1_rcv (.A(aggr1), .X(aggr1_out));

  sky130_fd_sc_hd__buf_8 aggr2_drv (.A(aggr2_in), .X(aggr2));
  sky130_fd_sc_hd__buf_2 aggr2_rcv (.A(aggr2), .X(aggr2_out));
endmodule
