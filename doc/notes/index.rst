Design notes
============

Each note records a failure met while building the amplifier, its cause and its fix.

.. toctree::

   noise_figure
   calibration_target
   held_code
   replica_settling
   bench_ground
   wake_timestep
   bias_headroom
   wake_bias
   comparator_common_mode
   wake_gate_bias
   layout_cut_grid
   lna_probes
   core_wiring
   long_sleep_state
   gate_level_search
   comparator_offset
   crossings
   calibration_request
   routed_logic
   model_solver
   source_leg
   powerdown_time
   gain_step
