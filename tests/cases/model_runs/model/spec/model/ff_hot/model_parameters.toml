corner = "ff_hot"

[r_nvc
unit = "ohm"
