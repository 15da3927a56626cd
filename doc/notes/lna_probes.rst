Saturation probes of the lna bench on the extracted core
========================================================

With the layout key of lna_core in signoff/tabard_lna.toml, `signoff sim signoff/tabard_lna.toml lna --corner tt
--samples 0 -j 2` stops after the calibration with "no line '@m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[vds] -
...'". The bench prints V_DS - V_dsat of M_cg, M_src, M_cs, M_cas, M_sf and M_sink by their schematic instance
names. The extracted netlist keeps the net names but not the device names: Magic writes one device a finger,
numbered X0 to X310 with the resistors and capacitors, so the probes name nothing and ngspice prints no value.

The headroom row needs probes that the extracted netlist keeps. Every finger of a device has the same V_DS and
V_dsat, so the bench can find, in the netlist that it simulates, the first device whose drain, gate and source
nets are those of each schematic device, and probe that finger. Until the bench does so, its figures on the
extracted core come only from a copy with the probes left out, and the headroom row is measured on the schematic.
