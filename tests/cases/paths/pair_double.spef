*SPEF "IEEE 1481-1998"
*DESIGN "path_pair"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET victim 84
*CONN
*I victim_drv:X O *D sky130_fd_sc_hd__buf_1
*I victim_rcv:A I *D sky130_fd_sc_hd__buf_4
*CAP
1 victim_drv:X 6
2 victim:1 12
3 victim:2 12
4 victim_rcv:A 6
5 victim:1 aggr1:1 24
6 victim:2 aggr1:2 24
*RES
1 victim_drv:X victim:1 238
2 victim:1 victim:2 238
3 victim:2 victim_rcv:A 238
*END

*D_NET aggr1 84
*CONN
*I aggr1_drv:X O *D sky130_fd_sc_hd__buf_2
*I aggr1_rcv:A I *D sky130_fd_sc_hd__buf_1
*CAP
1 aggr1_drv:X 6
2 aggr1:1 12
3 aggr1:2 12
4 aggr1_rcv:A 6
5 aggr1:1 victim:1 24
6 aggr1:2 victim:2 24
*RES
1 aggr1_drv:X aggr1:1 238
2 aggr1:1 aggr1:2 238
3 aggr1:2 aggr1_rcv:A 238
*END
