* lna_core alone, biased at the reset code, between two board ports
.include ../ip/lna_core.spice
.include ../ip/lna_bias.spice
.include ../ip/cal_dac.spice

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}

* enable and the reset code 16 through kit buffers, high gain
vhigh high 0 {vdd}
xen high 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
xcode0 0 0 0 vccd vccd code0 sky130_fd_sc_hd__buf_2
xcode1 0 0 0 vccd vccd code1 sky130_fd_sc_hd__buf_2
xcode2 0 0 0 vccd vccd code2 sky130_fd_sc_hd__buf_2
xcode3 0 0 0 vccd vccd code3 sky130_fd_sc_hd__buf_2
xcode4 high 0 0 vccd vccd code4 sky130_fd_sc_hd__buf_2

xbias vdda 0 en 0 vb_cg vb_cas vb_cs vb_sf vb_sink vbp vb_cgh vb_sink2 lna_bias
xdac vdda 0 en vbp code0 code1 code2 code3 code4 vg_src cal_dac
xcore rf_in rf_out vdda 0 vb_cg vb_cas vb_cs vb_sf vb_sink vg_src vb_cgh vb_sink2 lna_core

* board at each port: 50 ohm, 100 pF block, 100 fF pad
vport1 port_in 0 dc 0 ac 1 portnum 1 z0 50
cblock_in port_in rf_in 100p
cpad_in rf_in 0 100f
cpad_out rf_out 0 100f
cblock_out rf_out port_out 100p
vport2 port_out 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 1 1g 1g
let core_s21_1g_db = db(s_2_1)
let core_s11_1g_db = db(s_1_1)
print core_s21_1g_db core_s11_1g_db
.endc
.end
