* ldo dc testbench: output voltage and supply current at the row's supply and load

* the operating point is reached in time, because the DC solver has settled this
* loop with VOUT above VIN: supply up to 50 us, then the load from 60 to 80 us
vsupply vin 0 pwl(0 0 50u {vdd})
vref vref 0 1.0
xdut vin 0 vref vout ldo
iload vout 0 pwl(0 0 60u 0 80u {iload})
cload vout 0 {cload}

.control
set noaskquit
tran 0.1u 200u

meas tran vout avg v(vout) from=180u to=200u
meas tran supply avg i(vsupply) from=180u to=200u
meas tran top avg v(vin) from=180u to=200u
let iq = -supply * 1e6
print iq

* a VOUT outside 0 to VIN voids the run: the search for in_range cannot succeed, and
* the line after it uses in_range
let in_range = 1
if vout < 0
  meas tran in_range when v(vin)=-1
end
if vout > top
  meas tran in_range when v(vin)=-1
end
print in_range
.endc

.end
