* Design values of the TIA core, written by morgm netlist from build/pass1/design.toml
.param vout_design = 0.5882
.param vb_design = 0.26
.param iref_design = 150u
.param iref_design_tt = 150u
.param iref_design_slow = 135.4u
.param iref_design_fast = 167.2u
