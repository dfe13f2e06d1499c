# DLLx1_ASAP7_75t_R.toml   surrogate coefficients of DLLx1_ASAP7_75t_R
# written for tests/test_surrogate.py, a case of the test's own and not a fit

model   = "gate-miller-2"
cell    = "DLLx1_ASAP7_75t_R"
flavour = "R"
left_out = []

[law.charge_rise_ff]
gate_vdd              = 0.1
gate_temperature      = 0.0
gate_vdd2             = 0.0
gate_vdd_temperature  = 0.0
gate_ff               = 0.0
gate_ss               = 0.0
gate_vdd_ff           = 0.0
gate_vdd_ss           = 0.0
gate_temperature_ff   = 0.2
gate_temperature_ss   = 0.0
onset_vdd             = 0.6931471805599453
onset_temperature     = 0.0
onset_vdd_temperature = 0.0
onset_ff              = 0.0
onset_ss              = 0.0
onset_vdd_ff          = 0.0
onset_vdd_ss          = 0.6931471805599453
onset_temperature_ff  = 0.0
onset_temperature_ss  = 0.0
shape                 = 2.0

[law.charge_fall_ff]
gate_vdd              = 0.1
gate_temperature      = 0.0
gate_vdd2             = 0.0
gate_vdd_temperature  = 0.0
gate_ff               = 0.0
gate_ss               = 0.0
gate_vdd_ff           = 0.0
gate_vdd_ss           = 0.0
gate_temperature_ff   = 0.2
gate_temperature_ss   = 0.0
onset_vdd             = 0.6931471805599453
onset_temperature     = 0.0
onset_vdd_temperature = 0.0
onset_ff              = 0.0
onset_ss              = 0.0
onset_vdd_ff          = 0.0
onset_vdd_ss          = 0.6931471805599453
onset_temperature_ff  = 0.0
onset_temperature_ss  = 0.0
shape                 = 2.0

[law.range_rise_lower_ff]
gate_vdd              = 0.1
gate_temperature      = 0.0
gate_vdd2             = 0.0
gate_vdd_temperature  = 0.0
gate_ff               = 0.0
gate_ss               = 0.0
gate_vdd_ff           = 0.0
gate_vdd_ss           = 0.0
gate_temperature_ff   = 0.2
gate_temperature_ss   = 0.0
onset_vdd             = 0.6931471805599453
onset_temperature     = 0.0
onset_vdd_temperature = 0.0
onset_ff              = 0.0
onset_ss              = 0.0
onset_vdd_ff          = 0.0
onset_vdd_ss          = 0.6931471805599453
onset_temperature_ff  = 0.0
onset_temperature_ss  = 0.0
shape                 = 2.0

[law.range_rise_span_ff]
gate_vdd              = 0.1
gate_temperature      = 0.0
gate_vdd2             = 0.0
gate_vdd_temperature  = 0.0
gate_ff               = 0.0
gate_ss               = 0.0
gate_vdd_ff           = 0.0
gate_vdd_ss           = 0.0
gate_temperature_ff   = 0.2
gate_temperature_ss   = 0.0
onset_vdd             = 0.6931471805599453
onset_temperature     = 0.0
onset_vdd_temperature = 0.0
onset_ff              = 0.0
onset_ss              = 0.0
onset_vdd_ff          = 0.0
onset_vdd_ss          = 0.6931471805599453
onset_temperature_ff  = 0.0
onset_temperature_ss  = 0.0
shape                 = 2.0

[law.range_fall_lower_ff]
gate_vdd              = 0.1
gate_temperature      = 0.0
gate_vdd2             = 0.0
gate_vdd_temperature  = 0.0
gate_ff               = 0.0
gate_ss               = 0.0
gate_vdd_ff           = 0.0
gate_vdd_ss           = 0.0
gate_temperature_ff   = 0.2
gate_temperature_ss   = 0.0
onset_vdd             = 0.6931471805599453
onset_temperature     = 0.0
onset_vdd_temperature = 0.0
onset_ff              = 0.0
onset_ss              = 0.0
onset_vdd_ff          = 0.0
onset_vdd_ss          = 0.6931471805599453
onset_temperature_ff  = 0.0
onset_temperature_ss  = 0.0
shape                 = 2.0

[law.range_fall_span_ff]
gate_vdd              = 0.1
gate_temperature      = 0.0
gate_vdd2             = 0.0
gate_vdd_temperature  = 0.0
gate_ff               = 0.0
gate_ss               = 0.0
gate_vdd_ff           = 0.0
gate_vdd_ss           = 0.0
gate_temperature_ff   = 0.2
gate_temperature_ss   = 0.0
onset_vdd             = 0.6931471805599453
onset_temperature     = 0.0
onset_vdd_temperature = 0.0
onset_ff              = 0.0
onset_ss              = 0.0
onset_vdd_ff          = 0.0
onset_vdd_ss          = 0.6931471805599453
onset_temperature_ff  = 0.0
onset_temperature_ss  = 0.0
shape                 = 2.0

[pin.CLK]
anchors = [
  { process = "tt", vdd = 0.7, temperature = 25.0, slew = 40.0 },
  { process = "ss", vdd = 0.6, temperature = 100.0, slew = 10.0 },
  { process = "ff", vdd = 0.8, temperature = 0.0, slew = 200.0 },
]

[pin.CLK.judgement]
drawn          = { latin = 8, vertex = 24, fixed = 1 }
judged         = { latin = 8, vertex = 24, fixed = 1 }
worst_ratio    = 0.5
worst_at       = "DLLx1_ASAP7_75t_R/CLK at vertex ss_0d6000v_m55d00c_320d000ps"
worst_quantity = "charge_fall_ff"

[pin.CLK.charge_rise_ff]
gate     = 0.3
miller   = 0.2
onset_ps = 40.0

[pin.CLK.charge_fall_ff]
gate     = 0.5
miller   = 0.1
onset_ps = 40.0

[pin.CLK.range_rise_lower_ff]
gate     = 0.3
miller   = 0.2
onset_ps = 40.0

[pin.CLK.range_rise_span_ff]
gate     = 0.05
miller   = 0.02
onset_ps = 40.0

[pin.CLK.range_fall_lower_ff]
gate     = 0.3
miller   = 0.2
onset_ps = 40.0

[pin.CLK.range_fall_span_ff]
gate     = 0.05
miller   = 0.02
onset_ps = 40.0
