# written by padtripsizer cases --seed 1 --count 20
[corner]
process = "tt"
temp = 50
vref = 1.0
vdd = 3.3

[levels]
por_release = 2.79
bod00 = 2.36
bod10 = 2.11
bod11 = 1.90
