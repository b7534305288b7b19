* victim and one li1 aggressor, four pi sections

.subckt line_x victim_0 victim_4 aggr1_0 aggr1_4
rv1 victim_0 victim_1 50
ra1 aggr1_0 aggr1_1 2000
rv2 victim_1 victim_2 50
ra2 aggr1_1 aggr1_2 2000
rv3 victim_2 victim_3 50
ra3 aggr1_2 aggr1_3 2000
rv4 victim_3 victim_4 50
ra4 aggr1_3 aggr1_4 2000
cv0 victim_0 0 2f
ca0 aggr1_0 0 2f
cc0 victim_0 aggr1_0 1f
cv1 victim_1 0 4f
ca1 aggr1_1 0 4f
cc1 victim_1 aggr1_1 2f
cv2 victim_2 0 4f
ca2 aggr1_2 0 4f
cc2 victim_2 aggr1_2 2f
cv3 victim_3 0 4f
ca3 aggr1_3 0 4f
cc3 victim_3 aggr1_3 2f
cv4 victim_4 0 2f
ca4 aggr1_4 0 2f
cc4 victim_4 aggr1_4 1f
.ends line_x

.subckt line_x_long victim_0 victim_4 aggr1_0 aggr1_4
rv1 victim_0 victim_1 250
ra1 aggr1_0 aggr1_1 2000
rv2 victim_1 victim_2 250
ra2 aggr1_1 aggr1_2 2000
rv3 victim_2 victim_3 250
ra3 aggr1_2 aggr1_3 2000
rv4 victim_3 victim_4 250
ra4 aggr1_3 aggr1_4 2000
cv0 victim_0 0 5f
ca0 aggr1_0 0 5f
cc0 victim_0 aggr1_0 2.5f
cv1 victim_1 0 10f
ca1 aggr1_1 0 10f
cc1 victim_1 aggr1_1 5f
cv2 victim_2 0 10f
ca2 aggr1_2 0 10f
cc2 victim_2 aggr1_2 5f
cv3 victim_3 0 10f
ca3 aggr1_3 0 10f
cc3 victim_3 aggr1_3 5f
cv4 victim_4 0 5f
ca4 aggr1_4 0 5f
cc4 victim_4 aggr1_4 2.5f
.ends line_x_long

* line_x_long with its coupling taken to ground
.subckt line_x_grounded victim_0 victim_4
rv1 victim_0 victim_1 250
rv2 victim_1 victim_2 250
rv3 victim_2 victim_3 250
rv4 victim_3 victim_4 250
cv0 victim_0 0 5f
cc0 victim_0 0 2.5f
cv1 victim_1 0 10f
cc1 victim_1 0 5f
cv2 victim_2 0 10f
cc2 victim_2 0 5f
cv3 victim_3 0 10f
cc3 victim_3 0 5f
cv4 victim_4 0 5f
cc4 victim_4 0 2.5f
.ends line_x_grounded
