.subckt div8 clk tap vdd vss
xdiv1 clk q1 qb1 vdd vss tspc_div2
xdiv2 q1 q2 qb2 vdd vss tspc_div2
xdiv3 q2 tap qb3 vdd vss tspc_div2

* wire loads between the stages
cw1 q1 vss 2f
cw2 q2 vss 2f
cwtap tap vss 3f
.ends
