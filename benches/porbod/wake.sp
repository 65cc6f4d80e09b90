* porbod wake testbench: a code-00 brown-out at 23 V/ms that begins as PD falls

.param fast=23k

* power-up at 23 V/ms; 100 us after the release PD rises for 200 us, and as PD falls VDD
* falls at 23 V/ms to 2.15 V, stays there for 300 us and returns at 23 V/ms. The second
* cycle is the same with a floor of 0.6 V
.param ready={vdd / fast} sleep1={ready + 100u} wake1={sleep1 + 200u}
+ floor1={wake1 + (vdd - 2.15) / fast} lift1={floor1 + 300u} back1={lift1 + (vdd - 2.15) / fast}
.param sleep2={back1 + 100u} wake2={sleep2 + 200u}
+ floor2={wake2 + (vdd - 0.6) / fast} lift2={floor2 + 300u} back2={lift2 + (vdd - 0.6) / fast}
.csparam wake_end={back2 + 100u}
.csparam back1={back1}
.csparam back2={back2}

vsupply vdd 0 pwl(0 0 {ready} {vdd} {wake1} {vdd} {floor1} 2.15 {lift1} 2.15 {back1} {vdd}
+ {wake2} {vdd} {floor2} 0.6 {lift2} 0.6 {back2} {vdd})
vref vref 0 {vref}
vsleep s 0 pwl(0 0 {sleep1} 0 {sleep1 + 1u} 1 {wake1} 1 {wake1 + 1u} 0
+ {sleep2} 0 {sleep2 + 1u} 1 {wake2} 1 {wake2 + 1u} 0)
bpd pd 0 v = v(s) * v(vdd)

* code 00 throughout; 1 kohm on the code pins as in the other testbenches
rcode1 code1 0 1k
rcode0 code0 0 1k
xdut vdd 0 vref code1 code0 pd rst_n porbod
cload rst_n 0 1p
bmargin margin 0 v = v(rst_n) - v(vdd) / 2

* integration as in the pd testbench's first transient
.option method=gear reltol=1e-4 trtol=1

.control
set noaskquit
tran 0.1u $&wake_end 0 1u

* the guard of the ramp testbench against the resistor model's far solution
let wild = vecmax(abs(v(xdut.vh)) + abs(v(xdut.vl))) - 2 * vecmax(v(vdd))
if wild > 0
  echo the transient took VH and VL past twice the top of VDD and runs again at a 0.1 us step
  tran 0.1u $&wake_end 0 0.1u
  let wild = vecmax(abs(v(xdut.vh)) + abs(v(xdut.vl))) - 2 * vecmax(v(vdd))
  if wild > 0
    meas tran wild_run when v(vdd)=-1
    print wild_run
  end
end

* each cycle: the delay from VDD falling through 2.40 V to the first fall of RST_N through
* VDD/2 after PD rose, searched until VDD is back at its top. No assert in that time, or
* RST_N not released when PD rises, prints the time from 2.40 V to that end
let t_back = vector(2)
let t_back[0] = back1
let t_back[1] = back2
let k = 1
foreach name delay00_pd delay00_pd_deep
  meas tran t_sleep when v(s)=0.5 rise=$&k
  meas tran t_wake when v(s)=0.5 fall=$&k
  meas tran t_cross when v(vdd)=2.40 fall=1 td=$&t_wake
  meas tran ready find v(margin) at=$&t_sleep
  let t_end = t_back[k - 1]
  let t_as = 1
  meas tran t_as when v(margin)=0 fall=1 td=$&t_sleep
  if t_as > t_end
    let t_as = t_end
  end
  if ready < 0
    let t_as = t_end
  end
  let {$name} = (t_as - t_cross) * 1e6
  print {$name}
  let k = k + 1
end
.endc

.end
