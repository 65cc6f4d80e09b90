# written by padtripsizer cases --seed 1 --count 20
[corner]
process = "tt"
temp = 50
vref = 1.0
vdd = 3.3

[levels]
por_release = 2.69
bod00 = 2.42
bod10 = 2.21
bod11 = 1.85

[budget]
detector_ua = 4.3
headroom = 0.1
supply_ua = 15.0

[timing]
ct_w = 22.0
ct_l = 22.0
ramp_v_per_ms = 2.3
