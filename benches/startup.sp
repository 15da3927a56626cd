* tabard-lna bias start-up bench
.include ../ip/lna_core.spice
.include ../ip/lna_bias.spice
.include ../ip/cal_dac.spice
.include ../ip/cal_replica.spice

* supply ramp with en high, then power-down and an enable edge
vdda vdda 0 pwl(0 0 10n 0 20n {vdd})
vccd vccd 0 pwl(0 0 10n 0 20n {vdd})

* en through a kit buffer from its own driver supply, received on vccd as in the top level
vdriver driver 0 {vdd}
venable enable_source 0 pwl(0 0 10n 0 20n {vdd} 1000n {vdd} 1001n 0 1500n 0 1501n {vdd})
xenable enable_source 0 0 driver driver en sky130_fd_sc_hd__buf_2
xreceive en 0 0 vccd vccd en_buffered sky130_fd_sc_hd__buf_2

xbias vdda 0 en_buffered 0 vb_cg vb_cas vb_cs vb_sf vb_sink vbp vb_cgh vb_sink2 lna_bias

* next stages in high gain: the core, the DAC at the reset code and the idle replica
xcore rf_in rf_out vdda 0 vb_cg vb_cas vb_cs vb_sf vb_sink vg_src vb_cgh vb_sink2 lna_core
xdac vdda 0 en_buffered vbp 0 0 0 0 en_buffered vg_src cal_dac
xreplica vdda 0 0 0 0 vb_cg vg_src live held cal_replica
rsource port_in 0 50
cblock_in port_in rf_in 100p
cpad_in rf_in 0 100f
cpad_out rf_out 0 100f
cblock_out rf_out port_out 100p
rload port_out 0 50

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(en) @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
tran 0.1n 2450n
let reference = @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
wrdata startup.txt v(vdda) v(en) reference
.endc
.end
