* kloslope frame table, in clk cycles from frame start
* The controller's localparams must match these, which a unit test checks.
.param frame_cycles=1111
.param cycle_sample_on=1104
.param cycle_sample_off=30
.param cycle_track_off=31
.param cycle_hold_on=32
.param cycle_boost_off=48
.param cycle_ramp_start=56
.param cycle_latch_on=76
.param cycle_count_start=80
.param cycle_ramp_end=1104
.param cycle_hold_off=1104
.param cycle_track_on=1105
.param wake_cycles=400
