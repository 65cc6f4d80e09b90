* porbod iq testbench: static supply current for codes 00, 10 and 11, reset released, PD low

* supply: power-up at 23 V/ms, then held at the top
vsupply vdd 0 pwl(0 0 {vdd / 23k} {vdd})
vref vref 0 {vref}
vpd pd 0 0

* codes change only while VDD is at its top: 00, then 10 at 400 us, then 11 at 600 us
vbit1 k1 0 pwl(0 0 400u 0 401u 1)
vbit0 k0 0 pwl(0 0 600u 0 601u 1)
bcode1 code1_drive 0 v = v(k1) * v(vdd)
bcode0 code0_drive 0 v = v(k0) * v(vdd)

* the code drivers have 1 kohm of output resistance: with ideal sources straight on the
* gates, ngspice stalls its time step at some mismatch draws in the cold
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k
xdut vdd 0 vref code1 code0 pd rst_n porbod
cload rst_n 0 1p
bmargin margin 0 v = v(rst_n) - v(vdd) / 2

* integration as in the ramp testbench, with the step held to 2 us
.option method=gear reltol=1e-4 trtol=1

.control
set noaskquit
tran 0.1u 800u 0 2u

* each window starts 100 us after its code change, so the detector node has settled
meas tran supply00 avg i(vsupply) from=300u to=399u
meas tran supply10 avg i(vsupply) from=500u to=599u
meas tran supply11 avg i(vsupply) from=700u to=800u
let iq00 = -supply00 * 1e6
let iq10 = -supply10 * 1e6
let iq11 = -supply11 * 1e6
print iq00 iq10 iq11

* reset must be released before the first window and stay released to the end. A
* missing or late release fails the search for t_rel, and so does an assert after
* it, because the release is then searched again from the last assert. Later lines
* use t_rel, so sign-off voids such a run. t_rel and t_drop are preset so that the
* lines after a failed search still evaluate
meas tran t_up when v(vdd)=0.9 rise=1
let t_rel = 300u
meas tran t_rel when v(margin)=0 rise=1 from=$&t_up to=300u
let t_from = t_rel + 2u
meas tran lowest min v(margin) from=$&t_from to=800u
if lowest < 0
  let t_drop = 800u
  meas tran t_drop when v(margin)=0 fall=LAST from=$&t_from
  meas tran t_rel when v(margin)=0 rise=1 from=$&t_drop to=300u
end
.endc

.end
