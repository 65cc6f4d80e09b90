* porbod ramp testbench: release and assert levels at 23 and 2.3 V/ms

.param phase=1 dip=2.38
.csparam rail={vdd}

* supply: fast power-up and three fast brown-outs to 0.6 V. The slow brown-outs (phase 2)
* run in a transient of their own, for which the control block gives vfirst, vbit1 and
* vbit0 their schedules, so that no source is added: the fast levels at the cold fs corners
* move by several mV with any change of the circuit or of the breakpoints of its sources
vfirst w1 0 pwl(0 0 143.478u {vdd} 243.478u {vdd}
+ 360.870u 0.6 380.870u 0.6 498.261u {vdd} 598.261u {vdd}
+ 715.652u 0.6 735.652u 0.6 853.043u {vdd} 953.043u {vdd}
+ 1070.435u 0.6 1090.435u 0.6 1207.826u {vdd} 1307.826u {vdd})

* last transient: power-up, then a code-00 dip that stops 20 mV under the bod00 level and
* stays there for 200 us, so that a slow VL still settles
vsecond w2 0 pwl(0 0 143.478u {vdd} 243.478u {vdd}
+ {243.478u + (vdd - dip) / 2.3k} {dip} {443.478u + (vdd - dip) / 2.3k} {dip}
+ {443.478u + 2 * (vdd - dip) / 2.3k} {vdd} {543.478u + 2 * (vdd - dip) / 2.3k} {vdd})

bsupply vdd 0 v = {phase} > 2.5 ? v(w2) : v(w1)
vref vref 0 {vref}
vpd pd 0 0

* codes change only while VDD is at its top: 00, 10, 11, then 00 again
vbit1 k1 0 pwl(0 0 538.261u 0 539.261u 1 1247.826u 1 1248.826u 0)
vbit0 k0 0 pwl(0 0 893.043u 0 894.043u 1 1247.826u 1 1248.826u 0)
bcode1 code1_drive 0 v = {phase} > 2.5 ? 0 : v(k1) * v(vdd)
bcode0 code0_drive 0 v = {phase} > 2.5 ? 0 : v(k0) * v(vdd)

* the code drivers have 1 kohm of output resistance: with ideal sources straight on the
* gates, ngspice stalls its time step at some mismatch draws in the cold
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k
xdut vdd 0 vref code1 code0 pd rst_n porbod
cload rst_n 0 1p
bhalf half 0 v = v(vdd) / 2
bmargin margin 0 v = v(rst_n) - v(half)

* trapezoidal integration rings on the latch nodes near 1 V and fakes a release for one
* step, so gear with a tighter reltol and truncation tolerance is used. The fast cycles
* hold the step to 0.2 us, because at 2 us the code-11 assert in the cold moves by up to
* 7 mV. The slow cycles and the dip hold it to 1 us, under which the truncation error
* sets it
.option method=gear reltol=1e-4 trtol=1

.control
set noaskquit
let nominal = vector(4)
let nominal[1] = 2.40
let nominal[2] = 2.15
let nominal[3] = 1.90
let step = vector(7)

* the kit's res_xhigh_po turns its resistance negative a hundred volts out, and ngspice has
* taken a 1.5 ns step onto that solution (VH at -29 V and VL at 139 V, sf_rl_cl, -40 C, VREF
* 1.02 V, extracted netlist of attempt 8); a run whose detector nodes leave twice the top of
* VDD is made again at a 0.1 us step, and voids itself where that one leaves it too
tran 0.1u 1307.826u 0 0.2u
let wild = vecmax(abs(v(xdut.vh)) + abs(v(xdut.vl))) - 2 * vecmax(v(vdd))
if wild > 0
  echo the first transient took VH and VL past twice the top of VDD and runs again at a 0.1 us step
  tran 0.1u 1307.826u 0 0.1u
  let wild = vecmax(abs(v(xdut.vh)) + abs(v(xdut.vl))) - 2 * vecmax(v(vdd))
  if wild > 0
    meas tran wild_run when v(vdd)=-1
    print wild_run
  end
end

* cycle starts: each fall of VDD through 3.0 V; the last cycle ends with the run
meas tran top max v(vdd)
set top = $&top
meas tran t_up when v(vdd)=0.9 rise=1
let t_f = vector(5)
let t_f[0] = t_up
let t_f[4] = 1307.826u
let k = 1
while k < 4
  meas tran t_fall when v(vdd)=3.0 fall=$&k
  let t_f[k] = t_fall
  let k = k + 1
end

* power-up release, searched inside its own window; none up to the top prints the top
let t_r = vector(4)
let t_rel = 1
meas tran t_rel when v(margin)=0 rise=1 td=$&t_up
let t_end = t_f[1]
if t_rel < t_end
  meas tran por_fast find v(vdd) at=$&t_rel
else
  let t_rel = t_end
  let por_fast = $top
  print por_fast
end
let t_r[0] = t_rel

* each brown-out: the assert inside its cycle, or the cycle's lowest VDD where none
* comes, then the release, or the top where none comes; a cycle that never asserts
* has no release to measure
let k = 1
foreach code 00 10 11
  let t_start = t_f[k]
  let t_end = t_f[k + 1]
  meas tran bottom min v(vdd) from=$&t_start to=$&t_end
  let t_as = 1
  meas tran t_as when v(margin)=0 fall=1 td=$&t_start
  if t_as < t_end
    meas tran level find v(vdd) at=$&t_as
  else
    let t_as = t_end
    let level = bottom
  end
  let bod{$code}_fast = level
  print bod{$code}_fast
  let step[k] = level
  let crossing = nominal[k]
  meas tran t_cross when v(vdd)=$&crossing fall=1 td=$&t_start
  let delay{$code} = (t_as - t_cross) * 1e6
  print delay{$code}
  let t_r[k] = t_end
  if t_as < t_end
    let t_rel = 1
    meas tran t_rel when v(margin)=0 rise=1 td=$&t_as
    if t_rel < t_end
      meas tran por_fast find v(vdd) at=$&t_rel
      let t_r[k] = t_rel
    else
      let por_fast = $top
      print por_fast
    end
  end
  let k = k + 1
end

* once released, RST_N stays high until the next brown-out starts; a release that
* does not hold prints the top of the ramp under its own name
let k = 0
while k < 4
  let t_from = t_r[k] + 2u
  let t_end = t_f[k + 1]
  if t_from < t_end
    meas tran held min v(margin) from=$&t_from to=$&t_end
    if held < 0
      let por_fast = $top
      print por_fast
    end
  end
  let k = k + 1
end

* the slow cycles after a power-up of their own. Each falls fast to 350 mV over the window
* of its code (2.95 V for code 00, which also gives the por trigger's falling trip), slowly
* to 100 mV under the window, fast to 2.1 V and slowly back to the top; the codes are 00, 10
* and 11
alterparam phase = 2
reset
alter @vfirst[pwl] = [ 0 0 143.478u $&rail 243.478u $&rail 258.696u 2.95 628.261u 2.1 1150u $&rail 1250u $&rail 1280.435u 2.6 1606.522u 1.85 1617.391u 2.1 2139.130u $&rail 2239.130u $&rail 2280.435u 2.35 2606.522u 1.6 2628.261u 2.1 3150u $&rail 3250u $&rail ]
alter @vbit1[pwl] = [ 0 0 1190u 0 1191u 1 ]
alter @vbit0[pwl] = [ 0 0 2179.130u 0 2180.130u 1 ]
tran 0.1u 3250u 0 1u
let wild = vecmax(abs(v(xdut.vh)) + abs(v(xdut.vl))) - 2 * vecmax(v(vdd))
if wild > 0
  echo the second transient took VH and VL past twice the top of VDD and runs again at a 0.1 us step
  tran 0.1u 3250u 0 0.1u
  let wild = vecmax(abs(v(xdut.vh)) + abs(v(xdut.vl))) - 2 * vecmax(v(vdd))
  if wild > 0
    meas tran wild_run when v(vdd)=-1
    print wild_run
  end
end
meas tran t_up when v(vdd)=0.9 rise=1
let t_f = vector(5)
let t_f[0] = t_up
let t_f[4] = 3250u
let k = 1
while k < 4
  meas tran t_fall when v(vdd)=3.0 fall=$&k
  let t_f[k] = t_fall
  let k = k + 1
end

* the power-up release of this transient repeats the first one, and is printed only
* where it does not come before the first slow brown-out
let t_r = vector(4)
let t_rel = 1
meas tran t_rel when v(margin)=0 rise=1 td=$&t_up
let t_end = t_f[1]
if t_rel > t_end
  let t_rel = t_end
  let por_fast = $top
  print por_fast
end
let t_r[0] = t_rel

let k = 1
foreach code 00 10 11
  let t_start = t_f[k]
  let t_end = t_f[k + 1]
  meas tran bottom min v(vdd) from=$&t_start to=$&t_end
  let t_as = 1
  meas tran t_as when v(margin)=0 fall=1 td=$&t_start
  if t_as < t_end
    meas tran level find v(vdd) at=$&t_as
  else
    let t_as = t_end
    let level = bottom
  end
  let bod{$code}_slow = level
  print bod{$code}_slow
  let step[k + 3] = level
  let t_r[k] = t_end
  if t_as < t_end
    let t_rel = 1
    meas tran t_rel when v(margin)=0 rise=1 td=$&t_as
    if t_rel < t_end
      meas tran por_slow find v(vdd) at=$&t_rel
      let t_r[k] = t_rel
    else
      let por_slow = $top
      print por_slow
    end
  end
  let k = k + 1
end

let step10_fast = step[1] - step[2]
let step11_fast = step[2] - step[3]
let step10_slow = step[4] - step[5]
let step11_slow = step[5] - step[6]
print step10_fast step11_fast step10_slow step11_slow

* the falling trip of the por trigger on the first slow brown-out
let t_start = t_f[1]
let t_end = t_f[2]
let t_pf = 1
meas tran t_pf when v(xdut.pob)=v(half) rise=1 td=$&t_start
if t_pf < t_end
  meas tran por_fall find v(vdd) at=$&t_pf
else
  meas tran por_fall min v(vdd) from=$&t_start to=$&t_end
end

let k = 0
while k < 4
  let t_from = t_r[k] + 2u
  let t_end = t_f[k + 1]
  if t_from < t_end
    meas tran held min v(margin) from=$&t_from to=$&t_end
    if held < 0
      if k < 1
        let por_fast = $top
        print por_fast
      else
        let por_slow = $top
        print por_slow
      end
    end
  end
  let k = k + 1
end

* shallow brown-out: a code-00 dip that stops 20 mV under the level just measured; a
* dip that never asserts, or a recovery that never releases or does not hold, prints
* the top of the ramp as its release
let dip = bod00_slow - 0.02
alterparam phase = 3
alterparam dip = $&dip
reset
tran 0.1u 1500u 0 1u
let wild = vecmax(abs(v(xdut.vh)) + abs(v(xdut.vl))) - 2 * vecmax(v(vdd))
if wild > 0
  echo the shallow dip took VH and VL past twice the top of VDD and runs again at a 0.1 us step
  tran 0.1u 1500u 0 0.1u
  let wild = vecmax(abs(v(xdut.vh)) + abs(v(xdut.vl))) - 2 * vecmax(v(vdd))
  if wild > 0
    meas tran wild_run when v(vdd)=-1
    print wild_run
  end
end
meas tran t_u2 when v(vdd)=0.9 rise=1
* the dip starts falling at a fixed time, so a dip that stays above 3.0 V still
* has its start
let t_s1 = 243.478u
let t_s0 = 1
meas tran t_s0 when v(margin)=0 rise=1 td=$&t_u2
if t_s0 > t_s1
  let por_fast = $top
  print por_fast
end
let t_sa = 1
meas tran t_sa when v(margin)=0 fall=1 td=$&t_s1
let t_sr = 1
if t_sa < 1500u
  meas tran t_sr when v(margin)=0 rise=1 td=$&t_sa
end
if t_sr < 1500u
  meas tran por_slow find v(vdd) at=$&t_sr
  let s_from = t_sr + 2u
  meas tran g_s min v(margin) from=$&s_from to=1500u
  if g_s < 0
    let por_slow = $top
    print por_slow
  end
else
  let por_slow = $top
  print por_slow
end
.endc

.end
