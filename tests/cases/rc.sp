* series 50 ohm, shunt 200 ohm and 1 pF: a passive two-port with loss on both sides
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
rseries p1 p2 50
cshunt p2 0 1p
rshunt p2 0 200
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 10 10meg 10g
wrdata rc_sp.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
