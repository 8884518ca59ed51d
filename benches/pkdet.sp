* jq_pkdet block bench: mean(VPK)/peak at 0.5, 1 and 2 MHz (rows pkdet_ratio_*), ripple, offset error, step settling,
* small-signal gain, supply current, VPK against amplitude to 1.0 V peak with attack and decay (rows pkdet_range,
* pkdet_ratio_1v0_*), and the cold start (t_valid_us, hi_pct, vpk_floor_v, t_acq_us)
* Stimulus: ideal quadrature sines, 400 mV peak about 0.5*vdd, each through 1 kohm into 5 pF || 50 kohm (to the
* common mode), as the class-AB output buffers drive them. IDIS from an ideal sink of the f-scaled value
* (3.4 uA at 1 MHz), IB from an ideal 10 uA sink, both 100 Mohm || 1 pF.
* Cold start (cold=1), as in the whole circuit: VDDA ramps from 0 over 1 us with every node at 0, IB and IDIS start
* at tib (OSC_EN), the outputs rise with the bias over 1 us to the common mode, I held 50 mV above it (the kick),
* and at trel (the kick's shortest hold, 6.4 us) an oscillation starts at 50 mV and grows (e-fold tgrow) to amp.
.param f0=1e6 amp=0.4 offs=0 astep=0 tst=1
.param idis={3.4e-6*f0/1e6}
.param cold=0 tib=2.35u trel={2.35u+6.4u} tgrow=2u
* stair=1: the amplitude steps 0.2, 0.4, 0.6, 0.8, 1.0 V at st0, st0+sth, ... and back to 0.4 V at st0+4 sth
.param stair=0 st0=1 sth=1

vdd vdda 0 pwl(0 {(1-cold)*vdd} 1u {vdd})
ib ib 0 pwl(0 {(1-cold)*10u} {tib} {(1-cold)*10u} {tib+1n} 10u)
rib ib 0 100meg
cib ib 0 1p
ii idis 0 pwl(0 {(1-cold)*idis} {tib} {(1-cold)*idis} {tib+1n} {idis})
rii idis 0 100meg
cii idis 0 1p

* offs: the I mean sits offs/2 above, the Q mean offs/2 below the common mode
* up: 1, or the outputs' rise at the cold start; aa: the real amplitude of the sources
bup up 0 v = ({1-cold}) + ({cold})*min(1, max(0, (time-({tib}))/1u))
baa aa 0 v = ({1-cold-stair})*({amp})*(1+({astep})*u(time-({tst}))) + ({cold})*(time < {trel} ? 0 : min({amp}, 0.05*exp((time-({trel}))/({tgrow}))))
+ + ({stair})*(0.2 + 0.2*(u(time-({st0})) + u(time-({st0+sth})) + u(time-({st0+2*sth})) + u(time-({st0+3*sth}))) - 0.6*u(time-({st0+4*sth})))
bi si 0 v = ({0.5*vdd+offs/2})*v(up) + ({cold})*(time < {trel} ? 0.05*v(up) : 0) + v(aa)*cos(({6.283185307*f0})*(time-({cold*trel})))
bq sq 0 v = ({0.5*vdd-offs/2})*v(up) + v(aa)*sin(({6.283185307*f0})*(time-({cold*trel})))
vcm vcm 0 pwl(0 {(1-cold)*0.5*vdd} 1u {0.5*vdd})
r1 si outi 1k
r2 sq outq 1k
rl1 outi vcm 50k
cl1 outi 0 5p
rl2 outq vcm 50k
cl2 outq 0 5p

xdut vdda 0 ib outi outq idis vpk jq_pkdet

.options method=gear reltol=1e-4
.control
set num_threads=1
save vpk outi outq vdd#branch

* --- 0.5 MHz: settle 60 us, judge 20 whole cycles
alterparam f0=0.5e6
reset
tran 5n 100u 0 5n
meas tran vm avg v(vpk) from=60u to=100u
meas tran vx max v(vpk) from=60u to=100u
meas tran vn min v(vpk) from=60u to=100u
meas tran ix max v(outi) from=60u to=100u
meas tran in min v(outi) from=60u to=100u
meas tran qx max v(outq) from=60u to=100u
meas tran qn min v(outq) from=60u to=100u
let ratio_05 = vm/((ix-in+qx-qn)/4)
let rip05 = (vx-vn)/vm*100
echo "ratio_05 = $&ratio_05"
set rip05 = "$&rip05"

* --- 2 MHz: settle 30 us, judge 20 whole cycles
alterparam f0=2e6
reset
tran 1.25n 40u 0 1.25n
meas tran vm avg v(vpk) from=30u to=40u
meas tran vx max v(vpk) from=30u to=40u
meas tran vn min v(vpk) from=30u to=40u
meas tran ix max v(outi) from=30u to=40u
meas tran in min v(outi) from=30u to=40u
meas tran qx max v(outq) from=30u to=40u
meas tran qn min v(outq) from=30u to=40u
let ratio_2 = vm/((ix-in+qx-qn)/4)
let rip2 = (vx-vn)/vm*100
echo "ratio_2 = $&ratio_2"
set rip2 = "$&rip2"

* --- 1 MHz: ratio over 30..50 us, then a +10 % amplitude step at 50 us
alterparam f0=1e6
alterparam astep=0.1
alterparam tst=50u
reset
tran 2.5n 70u 0 2.5n
meas tran vm avg v(vpk) from=30u to=50u
meas tran vx max v(vpk) from=30u to=50u
meas tran vn min v(vpk) from=30u to=50u
meas tran ix max v(outi) from=30u to=50u
meas tran in min v(outi) from=30u to=50u
meas tran qx max v(outq) from=30u to=50u
meas tran qn min v(outq) from=30u to=50u
meas tran iavg avg vdd#branch from=30u to=50u
meas tran vfin avg v(vpk) from=65u to=70u
let ratio_1 = vm/((ix-in+qx-qn)/4)
let rip1 = (vx-vn)/vm*100
let vpk_1 = vm
let idd_ua = (-iavg - 3.4e-6)*1e6
* small-signal gain dVPK/dA at 0.4 V, 1 MHz: the +10 % step
let gain_1 = (vfin - vm)/(0.1*(ix-in+qx-qn)/4)
let dev = abs(v(vpk)/vfin-1)
meas tran tset when dev=0.02 cross=last
let tstep_us = (tset-50e-6)*1e6
echo "ratio_1 = $&ratio_1"
echo "tstep_us = $&tstep_us"
echo "idd_ua = $&idd_ua"
echo "gain_1 = $&gain_1"
set rip1 = "$&rip1"
set vpk1 = "$&vpk_1"
set r1 = "$&ratio_1"

* --- 1 MHz with 15 mV between the two means
alterparam astep=0
alterparam offs=15m
reset
tran 2.5n 50u 0 2.5n
meas tran vmo avg v(vpk) from=30u to=50u
let offs_err_pct = (vmo/{$vpk1}-1)*100
echo "offs_err_pct = $&offs_err_pct"

let ripple_pct = $rip05
if $rip1 > ripple_pct
  let ripple_pct = $rip1
end
if $rip2 > ripple_pct
  let ripple_pct = $rip2
end
echo "ripple_pct = $&ripple_pct"

* --- VPK against amplitude (FC-2): a staircase of 0.2, 0.4, 0.6, 0.8 and 1.0 V peak, each held a few whole
* cycles from a whole-cycle edge, then a step down to 0.4 V, at 0.5, 1 and 2 MHz. Per frequency: VPK and VPK/peak at
* each level over its last whole cycles; tau_att_us, from the 0.4 to 0.6 V step to 63 % of VPK's rise (attack);
* decay_vus, VPK's mean fall rate between 80 % and 40 % of its drop after the 1.0 to 0.4 V step (decay); recover,
* the reading after that drop against the 0.4 V reading before it; gain_sec, (VPK(0.6) - VPK(0.2)) / (peak(0.6) -
* peak(0.2)). range_mono is 1 when VPK rises strictly at every step at all three frequencies.
alterparam astep=0
alterparam offs=0
alterparam stair=1
set mono = 1

* 0.5 MHz: levels end at 12u, 24u, 36u, 48u, 60u; 0.4 V again until 72u
alterparam f0=500000
alterparam st0=12u
alterparam sth=12u
reset
tran 5n 72u 0 5n
meas tran s05_v0 avg v(vpk) from=8u to=12u
meas tran s05_ix0 max v(outi) from=8u to=12u
meas tran s05_in0 min v(outi) from=8u to=12u
meas tran s05_qx0 max v(outq) from=8u to=12u
meas tran s05_qn0 min v(outq) from=8u to=12u
let s05_a0 = (s05_ix0-s05_in0+s05_qx0-s05_qn0)/4
meas tran s05_v1 avg v(vpk) from=20u to=24u
meas tran s05_ix1 max v(outi) from=20u to=24u
meas tran s05_in1 min v(outi) from=20u to=24u
meas tran s05_qx1 max v(outq) from=20u to=24u
meas tran s05_qn1 min v(outq) from=20u to=24u
let s05_a1 = (s05_ix1-s05_in1+s05_qx1-s05_qn1)/4
if s05_v1 le s05_v0
  set mono = 0
end
meas tran s05_v2 avg v(vpk) from=32u to=36u
meas tran s05_ix2 max v(outi) from=32u to=36u
meas tran s05_in2 min v(outi) from=32u to=36u
meas tran s05_qx2 max v(outq) from=32u to=36u
meas tran s05_qn2 min v(outq) from=32u to=36u
let s05_a2 = (s05_ix2-s05_in2+s05_qx2-s05_qn2)/4
if s05_v2 le s05_v1
  set mono = 0
end
meas tran s05_v3 avg v(vpk) from=44u to=48u
meas tran s05_ix3 max v(outi) from=44u to=48u
meas tran s05_in3 min v(outi) from=44u to=48u
meas tran s05_qx3 max v(outq) from=44u to=48u
meas tran s05_qn3 min v(outq) from=44u to=48u
let s05_a3 = (s05_ix3-s05_in3+s05_qx3-s05_qn3)/4
if s05_v3 le s05_v2
  set mono = 0
end
meas tran s05_v4 avg v(vpk) from=56u to=60u
meas tran s05_ix4 max v(outi) from=56u to=60u
meas tran s05_in4 min v(outi) from=56u to=60u
meas tran s05_qx4 max v(outq) from=56u to=60u
meas tran s05_qn4 min v(outq) from=56u to=60u
let s05_a4 = (s05_ix4-s05_in4+s05_qx4-s05_qn4)/4
if s05_v4 le s05_v3
  set mono = 0
end
meas tran s05_vf avg v(vpk) from=68u to=72u
let s05_up = s05_v1 + 0.632*(s05_v2 - s05_v1)
meas tran s05_tup when v(vpk)=$&s05_up rise=1 from=24u
let s05_hi = s05_vf + 0.8*(s05_v4 - s05_vf)
let s05_lo = s05_vf + 0.4*(s05_v4 - s05_vf)
meas tran s05_thi when v(vpk)=$&s05_hi fall=1 from=60u
meas tran s05_tlo when v(vpk)=$&s05_lo fall=1 from=60u
let vpk_1v0_05 = s05_v4
let ratio_1v0_05 = s05_v4/s05_a4
let tau_att_us_05 = (s05_tup - 2.4e-05)*1e6
let decay_vus_05 = 0.4*(s05_v4 - s05_vf)/(s05_tlo - s05_thi)*1e-6
let recover_05 = s05_vf/s05_v1
let gain_sec_05 = (s05_v2 - s05_v0)/(s05_a2 - s05_a0)
echo "vpk_steps_05: $&s05_v0 $&s05_v1 $&s05_v2 $&s05_v3 $&s05_v4 at peaks $&s05_a0 $&s05_a1 $&s05_a2 $&s05_a3 $&s05_a4"
echo "vpk_1v0_05 = $&vpk_1v0_05"
echo "ratio_1v0_05 = $&ratio_1v0_05"
echo "tau_att_us_05 = $&tau_att_us_05"
echo "decay_vus_05 = $&decay_vus_05"
echo "recover_05 = $&recover_05"
echo "gain_sec_05 = $&gain_sec_05"

* 1 MHz: levels end at 8u, 14u, 20u, 26u, 32u; 0.4 V again until 42u
alterparam f0=1e+06
alterparam st0=8u
alterparam sth=6u
reset
tran 2.5n 42u 0 2.5n
meas tran s1_v0 avg v(vpk) from=5u to=8u
meas tran s1_ix0 max v(outi) from=5u to=8u
meas tran s1_in0 min v(outi) from=5u to=8u
meas tran s1_qx0 max v(outq) from=5u to=8u
meas tran s1_qn0 min v(outq) from=5u to=8u
let s1_a0 = (s1_ix0-s1_in0+s1_qx0-s1_qn0)/4
meas tran s1_v1 avg v(vpk) from=11u to=14u
meas tran s1_ix1 max v(outi) from=11u to=14u
meas tran s1_in1 min v(outi) from=11u to=14u
meas tran s1_qx1 max v(outq) from=11u to=14u
meas tran s1_qn1 min v(outq) from=11u to=14u
let s1_a1 = (s1_ix1-s1_in1+s1_qx1-s1_qn1)/4
if s1_v1 le s1_v0
  set mono = 0
end
meas tran s1_v2 avg v(vpk) from=17u to=20u
meas tran s1_ix2 max v(outi) from=17u to=20u
meas tran s1_in2 min v(outi) from=17u to=20u
meas tran s1_qx2 max v(outq) from=17u to=20u
meas tran s1_qn2 min v(outq) from=17u to=20u
let s1_a2 = (s1_ix2-s1_in2+s1_qx2-s1_qn2)/4
if s1_v2 le s1_v1
  set mono = 0
end
meas tran s1_v3 avg v(vpk) from=23u to=26u
meas tran s1_ix3 max v(outi) from=23u to=26u
meas tran s1_in3 min v(outi) from=23u to=26u
meas tran s1_qx3 max v(outq) from=23u to=26u
meas tran s1_qn3 min v(outq) from=23u to=26u
let s1_a3 = (s1_ix3-s1_in3+s1_qx3-s1_qn3)/4
if s1_v3 le s1_v2
  set mono = 0
end
meas tran s1_v4 avg v(vpk) from=29u to=32u
meas tran s1_ix4 max v(outi) from=29u to=32u
meas tran s1_in4 min v(outi) from=29u to=32u
meas tran s1_qx4 max v(outq) from=29u to=32u
meas tran s1_qn4 min v(outq) from=29u to=32u
let s1_a4 = (s1_ix4-s1_in4+s1_qx4-s1_qn4)/4
if s1_v4 le s1_v3
  set mono = 0
end
meas tran s1_vf avg v(vpk) from=39u to=42u
let s1_up = s1_v1 + 0.632*(s1_v2 - s1_v1)
meas tran s1_tup when v(vpk)=$&s1_up rise=1 from=14u
let s1_hi = s1_vf + 0.8*(s1_v4 - s1_vf)
let s1_lo = s1_vf + 0.4*(s1_v4 - s1_vf)
meas tran s1_thi when v(vpk)=$&s1_hi fall=1 from=32u
meas tran s1_tlo when v(vpk)=$&s1_lo fall=1 from=32u
let vpk_1v0_1 = s1_v4
let ratio_1v0_1 = s1_v4/s1_a4
let tau_att_us_1 = (s1_tup - 1.4e-05)*1e6
let decay_vus_1 = 0.4*(s1_v4 - s1_vf)/(s1_tlo - s1_thi)*1e-6
let recover_1 = s1_vf/s1_v1
let gain_sec_1 = (s1_v2 - s1_v0)/(s1_a2 - s1_a0)
echo "vpk_steps_1: $&s1_v0 $&s1_v1 $&s1_v2 $&s1_v3 $&s1_v4 at peaks $&s1_a0 $&s1_a1 $&s1_a2 $&s1_a3 $&s1_a4"
echo "vpk_1v0_1 = $&vpk_1v0_1"
echo "ratio_1v0_1 = $&ratio_1v0_1"
echo "tau_att_us_1 = $&tau_att_us_1"
echo "decay_vus_1 = $&decay_vus_1"
echo "recover_1 = $&recover_1"
echo "gain_sec_1 = $&gain_sec_1"

* 2 MHz: levels end at 8u, 13u, 18u, 23u, 28u; 0.4 V again until 36u
alterparam f0=2e+06
alterparam st0=8u
alterparam sth=5u
reset
tran 1.25n 36u 0 1.25n
meas tran s2_v0 avg v(vpk) from=6u to=8u
meas tran s2_ix0 max v(outi) from=6u to=8u
meas tran s2_in0 min v(outi) from=6u to=8u
meas tran s2_qx0 max v(outq) from=6u to=8u
meas tran s2_qn0 min v(outq) from=6u to=8u
let s2_a0 = (s2_ix0-s2_in0+s2_qx0-s2_qn0)/4
meas tran s2_v1 avg v(vpk) from=11u to=13u
meas tran s2_ix1 max v(outi) from=11u to=13u
meas tran s2_in1 min v(outi) from=11u to=13u
meas tran s2_qx1 max v(outq) from=11u to=13u
meas tran s2_qn1 min v(outq) from=11u to=13u
let s2_a1 = (s2_ix1-s2_in1+s2_qx1-s2_qn1)/4
if s2_v1 le s2_v0
  set mono = 0
end
meas tran s2_v2 avg v(vpk) from=16u to=18u
meas tran s2_ix2 max v(outi) from=16u to=18u
meas tran s2_in2 min v(outi) from=16u to=18u
meas tran s2_qx2 max v(outq) from=16u to=18u
meas tran s2_qn2 min v(outq) from=16u to=18u
let s2_a2 = (s2_ix2-s2_in2+s2_qx2-s2_qn2)/4
if s2_v2 le s2_v1
  set mono = 0
end
meas tran s2_v3 avg v(vpk) from=21u to=23u
meas tran s2_ix3 max v(outi) from=21u to=23u
meas tran s2_in3 min v(outi) from=21u to=23u
meas tran s2_qx3 max v(outq) from=21u to=23u
meas tran s2_qn3 min v(outq) from=21u to=23u
let s2_a3 = (s2_ix3-s2_in3+s2_qx3-s2_qn3)/4
if s2_v3 le s2_v2
  set mono = 0
end
meas tran s2_v4 avg v(vpk) from=26u to=28u
meas tran s2_ix4 max v(outi) from=26u to=28u
meas tran s2_in4 min v(outi) from=26u to=28u
meas tran s2_qx4 max v(outq) from=26u to=28u
meas tran s2_qn4 min v(outq) from=26u to=28u
let s2_a4 = (s2_ix4-s2_in4+s2_qx4-s2_qn4)/4
if s2_v4 le s2_v3
  set mono = 0
end
meas tran s2_vf avg v(vpk) from=34u to=36u
let s2_up = s2_v1 + 0.632*(s2_v2 - s2_v1)
meas tran s2_tup when v(vpk)=$&s2_up rise=1 from=13u
let s2_hi = s2_vf + 0.8*(s2_v4 - s2_vf)
let s2_lo = s2_vf + 0.4*(s2_v4 - s2_vf)
meas tran s2_thi when v(vpk)=$&s2_hi fall=1 from=28u
meas tran s2_tlo when v(vpk)=$&s2_lo fall=1 from=28u
let vpk_1v0_2 = s2_v4
let ratio_1v0_2 = s2_v4/s2_a4
let tau_att_us_2 = (s2_tup - 1.3e-05)*1e6
let decay_vus_2 = 0.4*(s2_v4 - s2_vf)/(s2_tlo - s2_thi)*1e-6
let recover_2 = s2_vf/s2_v1
let gain_sec_2 = (s2_v2 - s2_v0)/(s2_a2 - s2_a0)
echo "vpk_steps_2: $&s2_v0 $&s2_v1 $&s2_v2 $&s2_v3 $&s2_v4 at peaks $&s2_a0 $&s2_a1 $&s2_a2 $&s2_a3 $&s2_a4"
echo "vpk_1v0_2 = $&vpk_1v0_2"
echo "ratio_1v0_2 = $&ratio_1v0_2"
echo "tau_att_us_2 = $&tau_att_us_2"
echo "decay_vus_2 = $&decay_vus_2"
echo "recover_2 = $&recover_2"
echo "gain_sec_2 = $&gain_sec_2"
let range_mono = $mono
echo "range_mono = $&range_mono"
alterparam stair=0

* --- cold start at 1 MHz, kick-like: t_valid_us, from IB to the last time VPK reads high while the outputs are
* held (no amplitude: above 0.15 V; the detector's own reading with no amplitude, vpk_floor_v, is ~0.06 to 0.11 V,
* the comparators' offset that balances the droop); hi_pct: the most VPK reads above ratio_1 x the real amplitude
* (aa x 50/51 at the pins) once that is 0.2 V or more, as the oscillation grows after the release; vpk_end_ratio:
* the reading of the full amplitude at the end, against ratio_1
alterparam f0=1e6
alterparam offs=0
alterparam cold=1
reset
save vpk aa
tran 2.5n 24.35u 0 2.5n uic
* forced high until 10 ns after IB, so that the last crossing exists: t_valid_us = 0.01 if VPK never reads high
let viol = v(vpk) - 0.15 + (time lt 2.36e-6)
meas tran tv when viol=0 cross=last from=2.35u to=8.75u
let t_valid_us = (tv-2.35e-6)*1e6
meas tran vtr find viol at=8.75u
if vtr > 0
  let t_valid_us = 6.4
end
let big = v(aa) ge 0.2
let ehi = big*(v(vpk)/($r1*(v(aa)+1e-6)*50/51)-1)*100 - (1-big)*100
meas tran hi_pct max ehi from=8.75u to=24.35u
meas tran vfl avg v(vpk) from=8.25u to=8.75u
meas tran vend avg v(vpk) from=22.35u to=24.35u
meas tran aend avg v(aa) from=22.35u to=24.35u
let vpk_floor_v = vfl
let vpk_end_ratio = vend/(aend*50/51)/$r1
echo "t_valid_us = $&t_valid_us"
echo "hi_pct = $&hi_pct"
echo "vpk_floor_v = $&vpk_floor_v"
echo "vpk_end_ratio = $&vpk_end_ratio"

* --- cold start with the full 400 mV at 1 MHz already on the outputs as they rise with the bias (harder than the
* circuit, where the kick holds them): t_acq_us, from IB to VPK within +-10 % of ratio_1 x the amplitude for good
alterparam trel=2.36u
alterparam tgrow=0.1u
reset
save vpk aa
tran 2.5n 16.35u 0 2.5n uic
let dacq = abs(v(vpk)/($r1*v(aa)*50/51+1e-6)-1)
let ta = 16.35e-6
meas tran ta when dacq=0.1 cross=last from=2.35u to=16.35u
let t_acq_us = (ta-2.35e-6)*1e6
echo "t_acq_us = $&t_acq_us"
.endc
.end
