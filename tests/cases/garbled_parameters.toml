[tt]
vdd        = 1.2
vr         = 0.28
vth        = 0.35
beta       = "0.7 mA/V2"
beta_ratio = 1.0
k0         = 0.85
k_slope    = 0.65
