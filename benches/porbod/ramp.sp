* porbod ramp testbench: release and assert levels at 23 and 2.3 V/ms

.param phase=1 dip=2.38

* supply: fast power-up and three fast brown-outs to 0.6 V, then three slow ones
vfirst w1 0 pwl(0 0 143.478u {vdd} 243.478u {vdd}
+ 360.870u 0.6 380.870u 0.6 498.261u {vdd} 598.261u {vdd}
+ 715.652u 0.6 735.652u 0.6 853.043u {vdd} 953.043u {vdd}
+ 1070.435u 0.6 1090.435u 0.6 1207.826u {vdd} 1307.826u {vdd}
+ 1829.565u 2.1 2351.304u {vdd} 2451.304u {vdd}
+ 3081.739u 1.85 3712.174u {vdd} 3812.174u {vdd}
+ 4551.304u 1.6 5290.435u {vdd} 5390.435u {vdd})

* second transient: power-up, then a code-00 dip that stops 20 mV under the bod00 level
vsecond w2 0 pwl(0 0 143.478u {vdd} 243.478u {vdd}
+ {243.478u + (vdd - dip) / 2.3k} {dip} {293.478u + (vdd - dip) / 2.3k} {dip}
+ {293.478u + 2 * (vdd - dip) / 2.3k} {vdd} {393.478u + 2 * (vdd - dip) / 2.3k} {vdd})

bsupply vdd 0 v = {phase} > 1.5 ? v(w2) : v(w1)
vref vref 0 {vref}
vpd pd 0 0

* codes change only while VDD is at its top: 00, 10, 11 fast, then 00, 10, 11 slow
vbit1 k1 0 pwl(0 0 538.261u 0 539.261u 1 1247.826u 1 1248.826u 0 2391.304u 0 2392.304u 1)
vbit0 k0 0 pwl(0 0 893.043u 0 894.043u 1 1247.826u 1 1248.826u 0 3752.174u 0 3753.174u 1)
bcode1 code1 0 v = {phase} > 1.5 ? 0 : v(k1) * v(vdd)
bcode0 code0 0 v = {phase} > 1.5 ? 0 : v(k0) * v(vdd)

xdut vdd 0 vref code1 code0 pd rst_n porbod
cload rst_n 0 1p
bhalf half 0 v = v(vdd) / 2
bmargin margin 0 v = v(rst_n) - v(half)

.control
set noaskquit
tran 0.1u 5390u 0 0.5u

* cycle starts: each fall of VDD through 3.0 V
meas tran t_up when v(vdd)=0.9 rise=1
meas tran t_f1 when v(vdd)=3.0 fall=1
meas tran t_f2 when v(vdd)=3.0 fall=2
meas tran t_f3 when v(vdd)=3.0 fall=3
meas tran t_f4 when v(vdd)=3.0 fall=4
meas tran t_f5 when v(vdd)=3.0 fall=5
meas tran t_f6 when v(vdd)=3.0 fall=6
let t_f7 = 5390u

* power-up release
meas tran t_r0 when v(rst_n)=v(half) rise=1 td=$&t_up
meas tran por_fast find v(vdd) at=$&t_r0

* fast brown-outs: code 00, 10, 11
meas tran t_a1 when v(rst_n)=v(half) fall=1 td=$&t_f1
meas tran bod00_fast find v(vdd) at=$&t_a1
meas tran t_c1 when v(vdd)=2.40 fall=1 td=$&t_f1
let delay00 = (t_a1 - t_c1) * 1e6
print delay00
meas tran t_r1 when v(rst_n)=v(half) rise=1 td=$&t_a1
meas tran por_fast find v(vdd) at=$&t_r1

meas tran t_a2 when v(rst_n)=v(half) fall=1 td=$&t_f2
meas tran bod10_fast find v(vdd) at=$&t_a2
meas tran t_c2 when v(vdd)=2.15 fall=1 td=$&t_f2
let delay10 = (t_a2 - t_c2) * 1e6
print delay10
meas tran t_r2 when v(rst_n)=v(half) rise=1 td=$&t_a2
meas tran por_fast find v(vdd) at=$&t_r2

meas tran t_a3 when v(rst_n)=v(half) fall=1 td=$&t_f3
meas tran bod11_fast find v(vdd) at=$&t_a3
meas tran t_c3 when v(vdd)=1.90 fall=1 td=$&t_f3
let delay11 = (t_a3 - t_c3) * 1e6
print delay11
meas tran t_r3 when v(rst_n)=v(half) rise=1 td=$&t_a3
meas tran por_fast find v(vdd) at=$&t_r3

* slow brown-outs: code 00, 10, 11, and the falling trip of the por trigger
meas tran t_p4 when v(xdut.pob)=v(half) rise=1 td=$&t_f4
meas tran por_fall find v(vdd) at=$&t_p4
meas tran t_a4 when v(rst_n)=v(half) fall=1 td=$&t_f4
meas tran bod00_slow find v(vdd) at=$&t_a4
meas tran t_r4 when v(rst_n)=v(half) rise=1 td=$&t_a4
meas tran por_slow find v(vdd) at=$&t_r4

meas tran t_a5 when v(rst_n)=v(half) fall=1 td=$&t_f5
meas tran bod10_slow find v(vdd) at=$&t_a5
meas tran t_r5 when v(rst_n)=v(half) rise=1 td=$&t_a5
meas tran por_slow find v(vdd) at=$&t_r5

meas tran t_a6 when v(rst_n)=v(half) fall=1 td=$&t_f6
meas tran bod11_slow find v(vdd) at=$&t_a6
meas tran t_r6 when v(rst_n)=v(half) rise=1 td=$&t_a6
meas tran por_slow find v(vdd) at=$&t_r6

* each edge must fall inside its own cycle
let t_a = vector(7)
let t_r = vector(7)
let t_f = vector(8)
let t_f[1] = t_f1
let t_f[2] = t_f2
let t_f[3] = t_f3
let t_f[4] = t_f4
let t_f[5] = t_f5
let t_f[6] = t_f6
let t_f[7] = t_f7
let t_a[1] = t_a1
let t_a[2] = t_a2
let t_a[3] = t_a3
let t_a[4] = t_a4
let t_a[5] = t_a5
let t_a[6] = t_a6
let t_r[0] = t_r0
let t_r[1] = t_r1
let t_r[2] = t_r2
let t_r[3] = t_r3
let t_r[4] = t_r4
let t_r[5] = t_r5
let t_r[6] = t_r6
let n = 1
if t_r[0] > t_f[1]
  echo Error: no release on the power-up
end
if t_p4 > t_r4
  echo Error: no por trigger fall on the first slow brown-out
end
while n < 7
  if t_r[n] > t_f[n + 1]
    echo Error: cycle $&n released outside its cycle
  end
  let n = n + 1
end

* once released, RST_N stays high until the next brown-out starts
let gf0 = t_r0 + 2u
meas tran g_0 min v(margin) from=$&gf0 to=$&t_f1
let gf1 = t_r1 + 2u
meas tran g_1 min v(margin) from=$&gf1 to=$&t_f2
let gf2 = t_r2 + 2u
meas tran g_2 min v(margin) from=$&gf2 to=$&t_f3
let gf3 = t_r3 + 2u
meas tran g_3 min v(margin) from=$&gf3 to=$&t_f4
let gf4 = t_r4 + 2u
meas tran g_4 min v(margin) from=$&gf4 to=$&t_f5
let gf5 = t_r5 + 2u
meas tran g_5 min v(margin) from=$&gf5 to=$&t_f6
let gf6 = t_r6 + 2u
meas tran g_6 min v(margin) from=$&gf6 to=$&t_f7
let g_all = vector(7)
let g_all[0] = g_0
let g_all[1] = g_1
let g_all[2] = g_2
let g_all[3] = g_3
let g_all[4] = g_4
let g_all[5] = g_5
let g_all[6] = g_6
if vecmin(g_all) < 0
  echo Error: RST_N fell again after a release
end

let step10_fast = bod00_fast - bod10_fast
let step11_fast = bod10_fast - bod11_fast
let step10_slow = bod00_slow - bod10_slow
let step11_slow = bod10_slow - bod11_slow
print step10_fast step11_fast step10_slow step11_slow

* shallow brown-out: a code-00 dip that stops 20 mV under the level just measured
let dip = bod00_slow - 0.02
alterparam phase = 2
alterparam dip = $&dip
reset
tran 0.1u 1250u 0 0.5u
meas tran t_u2 when v(vdd)=0.9 rise=1
meas tran t_s0 when v(rst_n)=v(half) rise=1 td=$&t_u2
meas tran t_s1 when v(vdd)=3.0 fall=1
meas tran t_sa when v(rst_n)=v(half) fall=1 td=$&t_s1
meas tran t_sr when v(rst_n)=v(half) rise=1 td=$&t_sa
meas tran por_slow find v(vdd) at=$&t_sr
let s_from = t_sr + 2u
meas tran g_s min v(margin) from=$&s_from to=1250u
if t_s0 > t_s1
  echo Error: no release on the second power-up
end
if g_s < 0
  echo Error: RST_N fell again after the dip recovery
end
.endc

.end
