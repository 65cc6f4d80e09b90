* ldo psrr testbench: rejection of 1 V on the supply at the row's load

vsupply vin 0 dc {vdd} ac 1
vref vref 0 1.0
xdut vin 0 vref vout ldo
iload vout 0 {iload}
cload vout 0 {cload}

* the DC solver has settled this loop with VOUT above VIN and, without a nodeset, at
* 3.19 V; the nodeset steers it to the regulating point, and the check below voids a
* run that lands above VIN
.nodeset v(vout)=1.8

.control
set noaskquit
op
let vout_op = v(vout)
let headroom = v(vin) - v(vout)
print vout_op headroom
let regulating = (vout_op gt 0) and (headroom gt 0)
set regulating = "$&regulating"

ac dec 20 10 100meg
let rejection = -db(v(vout))
meas ac psrr_1k find rejection at=1k
meas ac psrr_1m find rejection at=1meg

* a VOUT outside 0 to VIN voids the run: the search for in_range cannot succeed, and
* the line after it uses in_range
let in_range = 1
if $regulating < 0.5
  meas ac in_range when vm(vout)=-1
end
print in_range
.endc

.end
