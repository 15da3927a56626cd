* 6.02 dB matched pi pad, S-parameters and noise through the port sources
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
rshunt1 p1 0 150.48
rseries p1 p2 37.35
rshunt2 p2 0 150.48
.temp 16.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 10 100meg 10g
wrdata pad_sp.txt s_1_1 s_1_2 s_2_1 s_2_2
noise v(p2) vport1 dec 10 100meg 4g
setplot noise1
wrdata pad_noise.txt inoise_spectrum
.endc
.end
