* porbod pd testbench: power-down current, reset held through PD, and the POR release with PD high

.param phase=1
.param fast=23k slow=2.3k

* first transient: power-up at 23 V/ms, a PD pulse at the top, then PD pulses at 2.65,
* 2.40 and 2.15 V for codes 00, 10 and 11, each reached at 2.3 V/ms and left at 23 V/ms
.param ready={vdd / fast} sleep0={ready + 100u} wake0={sleep0 + 200u}
.param drop1={wake0 + 100u} floor1={drop1 + (vdd - 2.65) / slow} sleep1={floor1 + 20u}
+ wake1={sleep1 + 200u} lift1={wake1 + 100u} back1={lift1 + (vdd - 2.65) / fast}
.param drop2={back1 + 100u} floor2={drop2 + (vdd - 2.40) / slow} sleep2={floor2 + 20u}
+ wake2={sleep2 + 200u} lift2={wake2 + 100u} back2={lift2 + (vdd - 2.40) / fast}
.param drop3={back2 + 100u} floor3={drop3 + (vdd - 2.15) / slow} sleep3={floor3 + 20u}
+ wake3={sleep3 + 200u} lift3={wake3 + 100u} back3={lift3 + (vdd - 2.15) / fast}

* second transient: power-up at 2.3 V/ms with PD high, a 20 us collapse to 0.6 V at
* 23 V/ms, PD low, then once the blanking is over a code-00 brown-out, at 23 V/ms to
* 2.95 V and at 2.3 V/ms to 2.1 V and back
.param ready2={vdd / slow} collapse={ready2 + 100u} bottom={collapse + (vdd - 0.6) / fast}
+ recover={bottom + 20u} restored={recover + (vdd - 0.6) / fast} wake={restored + 150u}
+ brown={wake + 150u} slowed={brown + (vdd - 2.95) / fast} dip={slowed + (2.95 - 2.1) / slow}
+ healed={dip + (vdd - 2.1) / slow}

* each transient runs 100 us past its schedule, which scales with {vdd}
.csparam first_end={back3 + 100u}
.csparam second_end={healed + 100u}
* at 3.6 V only the power-down current is judged, so the first transient stops after the
* first pulse and the second one is not run
.csparam current_only={vdd > 3.45 ? 1 : 0}
.csparam current_end={wake0 + 100u}

vfirst w1 0 pwl(0 0 {ready} {vdd} {drop1} {vdd} {floor1} 2.65 {lift1} 2.65 {back1} {vdd}
+ {drop2} {vdd} {floor2} 2.40 {lift2} 2.40 {back2} {vdd}
+ {drop3} {vdd} {floor3} 2.15 {lift3} 2.15 {back3} {vdd})
vsecond w2 0 pwl(0 0 {ready2} {vdd} {collapse} {vdd} {bottom} 0.6 {recover} 0.6 {restored} {vdd}
+ {brown} {vdd} {slowed} 2.95 {dip} 2.1 {healed} {vdd})
bsupply vdd 0 v = {phase} > 1.5 ? v(w2) : v(w1)
vref vref 0 {vref}

vsleep1 s1 0 pwl(0 0 {sleep0} 0 {sleep0 + 1u} 1 {wake0} 1 {wake0 + 1u} 0
+ {sleep1} 0 {sleep1 + 1u} 1 {wake1} 1 {wake1 + 1u} 0
+ {sleep2} 0 {sleep2 + 1u} 1 {wake2} 1 {wake2 + 1u} 0
+ {sleep3} 0 {sleep3 + 1u} 1 {wake3} 1 {wake3 + 1u} 0)
vsleep2 s2 0 pwl(0 1 {wake} 1 {wake + 1u} 0)
bpd pd 0 v = ({phase} > 1.5 ? v(s2) : v(s1)) * v(vdd)

* codes change only while VDD is at its top: 10 after the 2.65 V pulse, 11 after the
* 2.40 V pulse, 00 throughout the second transient
vbit1 k1 0 pwl(0 0 {back1 + 50u} 0 {back1 + 51u} 1)
vbit0 k0 0 pwl(0 0 {back2 + 50u} 0 {back2 + 51u} 1)
bcode1 code1_drive 0 v = {phase} > 1.5 ? 0 : v(k1) * v(vdd)
bcode0 code0_drive 0 v = {phase} > 1.5 ? 0 : v(k0) * v(vdd)

* the code drivers have 1 kohm of output resistance: with ideal sources straight on the
* gates, ngspice stalls its time step at some mismatch draws in the cold
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k
xdut vdd 0 vref code1 code0 pd rst_n porbod
cload rst_n 0 1p
bmargin margin 0 v = v(rst_n) - v(vdd) / 2
bratio ratio 0 v = v(rst_n) / max(v(vdd), 0.1)
bhalf half 0 v = v(vdd) / 2

* integration as in the ramp testbench. The first transient holds the step to 1 us: at
* 2 us with faster falls to its PD pulses the latch let go in one pulse at tt_rl_cl, -40 C.
* The second holds it to 0.2 us, and the sources of the first transient stay as they were,
* because the collapse circuit regenerates slowly near its trip and its level moves by
* several mV with the step or with the breakpoints of any source
.option method=gear reltol=1e-4 trtol=1

.control
set noaskquit
if current_only > 0.5
  tran 0.1u $&current_end 0 1u
else
  tran 0.1u $&first_end 0 1u
end

* power-down current over the last 100 us of the first pulse. The window ends 1 us
* before PD falls, so that the wake-up current stays out of it
meas tran t_wake when v(s1)=0.5 fall=1
let i_to = t_wake - 1u
let i_from = i_to - 100u
meas tran supply_pd avg i(bsupply) from=$&i_from to=$&i_to
let ipd = -supply_pd * 1e9
print ipd

* lowest RST_N over VDD from each PD rise until 100 us after its fall, which covers
* the blanking
let k = 1
let pulses = 5
if current_only > 0.5
  let pulses = 2
end
while k < pulses
  meas tran t_sleep when v(s1)=0.5 rise=$&k
  meas tran t_wake when v(s1)=0.5 fall=$&k
  let t_to = t_wake + 100u
  meas tran pd_hold min v(ratio) from=$&t_sleep to=$&t_to
  let k = k + 1
end

* blanking after the first pulse, at the top of VDD: from the fall of PD until the
* mask lets go; none within 100 us prints those 100 us
meas tran t_wake when v(s1)=0.5 fall=1
let t_unmask = 1
meas tran t_unmask when v(xdut.maskb)=v(half) rise=1 td=$&t_wake
let blanking = 100
if t_unmask < t_wake + 100u
  let blanking = (t_unmask - t_wake) * 1e6
end
print blanking

if current_only > 0.5
  quit
end

alterparam phase = 2
reset
tran 0.1u $&second_end 0 0.2u

* segments: power-up with PD high, collapse and wake-up, brown-out to the end
meas tran top max v(vdd)
set top = $&top
let near = top - 0.3
let t_end = second_end
meas tran t_up when v(vdd)=0.9 rise=1
meas tran t_collapse when v(vdd)=$&near fall=1
meas tran t_brown when v(vdd)=$&near fall=2
meas tran t_up2 when v(vdd)=0.9 rise=1 td=$&t_collapse

* VDD where the collapse with PD high resets the latch; none before VDD is back at
* 0.9 V prints the lowest VDD of the collapse
let t_reset = 1
meas tran t_reset when v(margin)=0 fall=1 td=$&t_collapse
if t_reset < t_up2
  meas tran collapse find v(vdd) at=$&t_reset
else
  meas tran collapse min v(vdd) from=$&t_collapse to=$&t_up2
end

* each release is searched inside its own segment and must hold to the end of it. A
* missing release, or one that does not hold, prints the top of the ramp. The brown-out
* must assert first, and one that never asserts prints the top too
let t_start = vector(3)
let t_stop = vector(3)
let t_start[0] = t_up
let t_start[1] = t_up2
let t_stop[0] = t_collapse
let t_stop[1] = t_brown
let t_stop[2] = t_end
let t_as = 1
meas tran t_as when v(margin)=0 fall=1 td=$&t_brown
let t_start[2] = t_as
let k = 0
while k < 3
  let t_from = t_start[k]
  let t_to = t_stop[k]
  let t_rel = 1
  if t_from < t_to
    meas tran t_rel when v(margin)=0 rise=1 td=$&t_from
  end
  if t_rel < t_to
    meas tran por_pd find v(vdd) at=$&t_rel
    let t_from = t_rel + 2u
    let held = 1
    if t_from < t_to
      meas tran held min v(margin) from=$&t_from to=$&t_to
    end
    if held < 0
      let por_pd = $top
      print por_pd
    end
  else
    let por_pd = $top
    print por_pd
  end
  let k = k + 1
end
.endc

.end
