module path_pair (
  victim_in,
  aggr1_in,
  victim_out,
  aggr1_out
);
  input victim_in;
  input aggr1_in;
  output victim_out;
  output aggr1_out;

  wire victim;
  wire aggr1;

  sky130_fd_sc_hd__buf_1 victim_drv (.A(victim_in), .X(victim));
  sky130_fd_sc_hd__buf_4 victim_rcv (.A(victim), .X(victim_out));

  sky130_fd_sc_hd__buf_2 aggr1_drv (.A(aggr1_in), .X(aggr1));
  sky130_fd_sc_hd__buf_1 aggr1_rcv (.A(aggr1), .X(aggr1_out));
endmodule
