# written by padtripsizer cases --seed 1 --count 20
[corner]
process = "tt"
temp = 50
vref = 1.0
vdd = 3.3

[levels]
por_release = 2.73
bod00 = 2.35
bod10 = 2.16
bod11 = 1.91
