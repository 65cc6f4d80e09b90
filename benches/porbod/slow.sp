* porbod slow power-up testbench: first release on a 50 ms ramp, code 00

vsupply vdd 0 pwl(0 0 50m {vdd})
vref vref 0 {vref}
vpd pd 0 0
vcode1 code1 0 0
vcode0 code0 0 0

xdut vdd 0 vref code1 code0 pd rst_n porbod
cload rst_n 0 1p
bmargin margin 0 v = v(rst_n) - v(vdd) / 2

.option method=gear reltol=1e-4 trtol=1

.control
set noaskquit
* a 10 us step keeps VDD within 0.7 mV per point and a long step from flipping a
* latch while a trigger output creeps
tran 10u 50m 0 10u

meas tran t_up when v(vdd)=0.9 rise=1
meas tran top max v(vdd)
set top = $&top
let t_end = 50m

* first release; RST_N already high at 0.9 V counts as a release there, and none up
* to the top prints the top
meas tran early find v(margin) at=$&t_up
let t_release = 1
if early > 0
  let t_release = t_up
  let first_release = 0.9
  print first_release
else
  meas tran t_release when v(margin)=0 rise=1 td=$&t_up
  if t_release < t_end
    meas tran first_release find v(vdd) at=$&t_release
  else
    let first_release = $top
    print first_release
  end
end

* the release must hold up to the top; every fall prints the next release, or the
* top where none comes
while t_release < t_end
  let t_drop = 1
  meas tran t_drop when v(margin)=0 fall=1 td=$&t_release
  if t_drop < t_end
    let t_release = 1
    meas tran t_release when v(margin)=0 rise=1 td=$&t_drop
    if t_release < t_end
      meas tran first_release find v(vdd) at=$&t_release
    else
      let first_release = $top
      print first_release
    end
  else
    let t_release = t_end
  end
end
.endc

.end
