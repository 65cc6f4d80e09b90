* ldo step testbench: load steps of 0.1 to 10 mA and back, 1 us edges

* supply up to 50 us and the light load from 60 to 70 us, as in the dc testbench;
* the loop settles within a few us, so each level is held for 50 us
vsupply vin 0 pwl(0 0 50u {vdd})
vref vref 0 1.0
xdut vin 0 vref vout ldo
iload vout 0 pwl(0 0 60u 0 70u 0.1m 100u 0.1m 101u 10m 150u 10m 151u 0.1m)
cload vout 0 {cload}

.control
set noaskquit
tran 10n 200u 0 20n

meas tran before_rise avg v(vout) from=95u to=100u
meas tran before_fall avg v(vout) from=145u to=150u
meas tran top avg v(vin) from=95u to=100u
meas tran lowest min v(vout) from=100u to=150u
meas tran highest max v(vout) from=150u to=200u
let undershoot = (before_rise - lowest) * 1e3
let overshoot = (highest - before_fall) * 1e3
print undershoot overshoot

* settled levels outside 0 to VIN void the run, as in the dc testbench
let in_range = 1
if before_rise < 0
  meas tran in_range when v(vin)=-1
end
if before_fall < 0
  meas tran in_range when v(vin)=-1
end
if before_rise > top
  meas tran in_range when v(vin)=-1
end
if before_fall > top
  meas tran in_range when v(vin)=-1
end
print in_range
.endc

.end
