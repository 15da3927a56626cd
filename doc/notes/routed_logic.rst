Routed calibration logic
========================

cal_sar is placed and routed by the stock OpenROAD flow on sky130hd (flow/cal_sar/config.mk and constraint.sdc).
The SystemVerilog is read through slang, which defines SYNTHESIS, so the clock gate is the kit's
sky130_fd_sc_hd__dlclkp_1. The flow repairs timing at two Liberty corners that bound the operating range of 1.62
to 1.98 V and -40 to 85 C: ss_n40C_1v60 is the slow one, because at 1.6 V the registers are slower cold than hot,
and ff_n40C_1v95 is the fast one. The clock is 50 ns with a 5% derate, early and late. The pad inputs (rst_n, en,
cal_start) and every output have 10 ns of outside delay. cmp_out arrives 42 ns after the clock, because the
comparator decides within 40 ns of cmp_clk, which leaves a register on the same edge.

The flow bench (benches/flow.py) runs the flow with every output in its own run folder, then times 6_final.odb
with the flow's OpenRCX parasitics in one OpenROAD session for each Liberty corner, and adds the detailed
router's violations to those of check_antennas. The same nominal SPEF serves both corners. The bench fails when
a loaded driver has no parasitics or check_setup reports anything.

Flow results
------------

On 2026-12-25, after the fixes of the calibration request note, `signoff sim signoff/tabard_lna.toml flow --out
build/routed_flow` (run by `make routed-lna`) gave the figures below. The flow took 118 s on two cores. Two
runs of the earlier RTL with the same seed had given identical figures to each other.

=======================  ==========================================
Figure                   Value
=======================  ==========================================
Cells                    186, with 52 tap cells and 374 fill cells
Synthesised cells        166
Die                      70.44 um x 70.44 um (4961 um2)
Utilisation              50% of the core
Setup slack (slow)       5.961 ns
Setup slack (fast)       7.378 ns
Hold slack (slow)        0.253 ns
Hold slack (fast)        0.137 ns
Violations               0 routing, 0 antenna
=======================  ==========================================

At both corners the worst setup path runs from cmp_out into the code banks, so its slack follows the
comparator's budget, and the worst hold check is the removal of en at a search register (sample). The worst hold between
registers is 0.167 ns at the fast corner, on the cal_start synchroniser.

Routed netlist in the lna bench
-------------------------------

The lna bench links the compiled view named by CAL_SAR_VVP in place of build/rtl/cal_sar.vvp. The routed netlist
(6_final.v) was compiled for Icarus with the kit's cell models (primitives.v and sky130_fd_sc_hd.v, with
-DFUNCTIONAL and -DUNIT_DELAY=#1) and rtl/cal_sar_cosim.sv, to build/routed/cal_sar_routed.vvp. Each cell then
has a delay of 1 ns. The lna bench ran with each view at tt, after the fixes of the calibration request note, and
gave the same figures as the same runs of the earlier RTL:

.. code-block:: sh

   CAL_SAR_VVP=build/routed/cal_sar_routed.vvp signoff sim signoff/tabard_lna.toml lna --corner tt --samples 0 --out build/routed_lna
   signoff sim signoff/tabard_lna.toml lna --corner tt --samples 0 --out build/routed_lna_rtl

=================  ====================  ========================
Figure             Routed (routed_lna)   RTL (routed_lna_rtl)
=================  ====================  ========================
code               16                    16
cal_cycles         26.444                26.424
s21_min_db         11.449                11.449
s11_max_db         -8.936                -8.936
=================  ====================  ========================

The routed logic found the same code. cal_done rose 1 ns later, within the unit delays of the gate-level view,
and every other figure agreed to the printed digits. `make routed-lna` repeats both runs and
the flow. It runs outside CI.
