* jq_pkdet block bench: mean(VPK)/peak at 0.5, 1 and 2 MHz, ripple, offset error, step settling, supply current,
* and the cold start (t_valid_us, hi_pct, vpk_floor_v, t_acq_us)
* Stimulus: ideal quadrature sines, 400 mV peak about 0.5*vdd, each through 1 kohm into 5 pF || 50 kohm (to the
* common mode), as the class-AB output buffers drive them. IDIS from an ideal sink of the f-scaled value
* (3.4 uA at 1 MHz), IB from an ideal 10 uA sink, both 100 Mohm || 1 pF.
* Cold start (cold=1), as in the whole circuit: VDDA ramps from 0 over 1 us with every node at 0, IB and IDIS start
* at tib (OSC_EN), the outputs rise with the bias over 1 us to the common mode, I held 50 mV above it (the kick),
* and at trel (the kick's shortest hold, 6.4 us) an oscillation starts at 50 mV and grows (e-fold tgrow) to amp.
.param f0=1e6 amp=0.4 offs=0 astep=0 tst=1
.param idis={3.4e-6*f0/1e6}
.param cold=0 tib=2.35u trel={2.35u+6.4u} tgrow=2u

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
baa aa 0 v = ({1-cold})*({amp})*(1+({astep})*u(time-({tst}))) + ({cold})*(time < {trel} ? 0 : min({amp}, 0.05*exp((time-({trel}))/({tgrow}))))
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
let dev = abs(v(vpk)/vfin-1)
meas tran tset when dev=0.02 cross=last
let tstep_us = (tset-50e-6)*1e6
echo "ratio_1 = $&ratio_1"
echo "tstep_us = $&tstep_us"
echo "idd_ua = $&idd_ua"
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
