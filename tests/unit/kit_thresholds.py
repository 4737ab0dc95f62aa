"""The sky130_fd_sc_hd header's delay and slew thresholds (50 % delays, 20-80 % slews, derate 1.0),
as the hand-made replay.LibInfo of the path-deck unit tests carries them."""

KIT_THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
                  "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
                  "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
                  "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
                  "slew_derate_from_library": 1.0}
