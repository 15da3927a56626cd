Floating ground in the first command bench
==========================================

The first lna bench connected the vss port of tabard_lna to a node named vss that nothing else touched, so the
whole amplifier floated and the supplies drew about 10 fA. The calibration still ran, because the logic's
bridges are referred to ground. The benches now connect the port to node 0. A bench that reads no supply current
would show it at once in power_mw.
