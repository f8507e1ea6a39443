include = "signoff/quefrac.limits.toml"

[[spec]]
name = "band_margin"
figure = "tuning.band_margin_mv"
min = 0
unit = "mV"
