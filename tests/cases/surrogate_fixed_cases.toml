# ============================================================================
# surrogate_fixed_cases.toml   surrogate misses kept as held-out points
# ============================================================================

# Each case is a point of its pin where a probe or a review measured a miss.
# It is judged on all six values of the pin in make lib and in CI, no anchor
# of the pin's flavour may sit on it, and its row stays on signoff/pending
# until it passes. The source gives the run that found it and what it
# measured there.

[[case]]
cell   = "DFFHQNx3_ASAP7_75t_L"
pin    = "D"
point  = { process = "tt", vdd = 0.712, temperature = 56.4, slew = 9.1 }
source = "design review of source commit 8714ec7 (DR-32), points.measure against the committed coefficients: charge_rise_ff predicted 0.52037 fF, measured 0.56204 fF, ratio 1.39"

[[case]]
cell   = "DFFHQNx3_ASAP7_75t_L"
pin    = "D"
point  = { process = "ff", vdd = 0.650, temperature = 67.0, slew = 7.14 }
source = "design review of source commit 8714ec7 (DR-32), points.measure against the committed coefficients: charge_rise_ff predicted 0.53717 fF, measured 0.58907 fF, ratio 1.73"

[[case]]
cell   = "DFFHQNx3_ASAP7_75t_L"
pin    = "D"
point  = { process = "ff", vdd = 0.800, temperature = 125.0, slew = 5.0 }
source = "design review of source commit 8714ec7 (DR-32), points.measure against the committed coefficients: charge_rise_ff predicted 0.57408 fF, measured 0.62027 fF, ratio 1.49"

[[case]]
cell   = "DFFHQNx3_ASAP7_75t_L"
pin    = "D"
point  = { process = "ss", vdd = 0.600, temperature = -55.0, slew = 320.0 }
source = "design review of source commit 8714ec7 (DR-32, DR-33), points.measure against the committed coefficients: range_fall_lower_ff predicted 0.44426 fF, measured 0.39741 fF, ratio 1.56"

[[case]]
cell   = "SDFLx2_ASAP7_75t_R"
pin    = "SE"
point  = { process = "ss", vdd = 0.600, temperature = -55.0, slew = 320.0 }
source = "design review of source commit 8714ec7 (DR-32), points.measure against the committed coefficients: charge_fall_ff predicted 1.2265 fF, measured 1.2915 fF, ratio 1.01"

[[case]]
cell   = "ICGx4_ASAP7_75t_L"
pin    = "ENA"
point  = { process = "ff", vdd = 0.600, temperature = -55.0, slew = 320.0 }
source = "probe of lib/surrogate at source commit c680efe, utcap predict against points.measure: range_rise_upper_ff predicted 0.40618 fF, measured 0.34257 fF, ratio 2.12"

[[case]]
cell   = "ICGx4_ASAP7_75t_L"
pin    = "ENA"
point  = { process = "ss", vdd = 0.800, temperature = 125.0, slew = 5.0 }
source = "probe of lib/surrogate at source commit c680efe, utcap predict against points.measure: range_rise_upper_ff predicted 0.24624 fF, measured 0.28544 fF, ratio 1.31"

[[case]]
cell   = "DFFHQNx3_ASAP7_75t_R"
pin    = "CLK"
point  = { process = "ff", vdd = 0.800, temperature = 125.0, slew = 5.0 }
source = "probe of lib/surrogate at source commit c680efe, utcap predict against points.measure: range_rise_lower_ff predicted 0.39391 fF, measured 0.36186 fF, ratio 1.07; range_rise_upper_ff predicted 0.39536 fF, measured 0.36506 fF, ratio 1.01"
