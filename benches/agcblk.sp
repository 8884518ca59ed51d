* jq_agc_ota + jq_vi block bench: AGC loop gain (crossover, phase margin), preset, RUN bump, +10 % AREF step
* overshoot, supply current, and the preset from a cold start (t_preset_us, bump_cold_pct), with the real ISETB loads (NMOS diodes, about 0.8 V at 8.5 uA) and a bench-only
* linear stand-in for oscillator + detector: dA/dt = K_p (I_SETB - 8.0 uA, the holding current at tt, 1 MHz), K_p = 1.85e11 V/(A s), and a
* 125 kHz detector pole.  Loop broken at VPK with the usual L/C break (L and C large only in the AC run).
.param lbrk=1n cbrk=1f runv=1 vpksel=1 astep=0 tst=20u trun=10u
* cold start (pwr0=0): the rails ramp from 0 over 1 us and both IB sinks start at tib, as OSC_EN does
.param pwr0=1 tib=2.35u
.param icrit=8.0u kp=1.85e11

* supplies, one per cell, and the bias sinks (10 uA, 100 Mohm || 1 pF)
vdo vddo 0 pwl(0 {pwr0*vdd} 1u {vdd})
vdv vddv 0 pwl(0 {pwr0*vdd} 1u {vdd})
ibo ibo 0 pwl(0 {pwr0*10u} {tib} {pwr0*10u} {tib+1n} 10u)
rbo ibo 0 100meg
cbo ibo 0 1p
ibv ibv 0 pwl(0 {pwr0*10u} {tib} {pwr0*10u} {tib+1n} 10u)
rbv ibv 0 100meg
cbv ibv 0 1p

* AREF 0.400 V (+astep at tst) through 1 kohm
varef aref0 0 pwl(0 0.4 {tst} 0.4 {tst+1n} {0.4*(1+astep)})
rarf aref0 aref 1k

* RUN / RUNB from ls_up levels through 1 kohm, 1 ns edges; runv=1: high from the start, else rising at trun
vrun run0 0 pwl(0 {runv*(vdd-0.3)} {trun} {runv*(vdd-0.3)} {trun+1n} {vdd-0.3})
rrun run0 run 1k
vrunb runb0 0 pwl(0 {pwr0*(vdd-runv*3.0)} 1u {vdd-runv*3.0} {trun} {vdd-runv*3.0} {trun+1n} {vdd-3.0})
rrunb runb0 runb 1k

xota vddo 0 ibo vpkin aref run runb vc vcp jq_agc_ota
* IAP: the I_A/4 that DCC-CFA B sinks at 1 MHz (3.4 uA), 100 Mohm || 1 pF
iap iap 0 3.4u
riap iap 0 100meg
ciap iap 0 1p
xvi vddv 0 ibv vc run runb isba isbb vcp iap jq_vi

* ISETB loads as in the DCC-CFA: NMOS diodes to VSS, sensed by 0 V sources
vsa isba na 0
xla na na 0 0 sg13_hv_nmos w=10u l=2u ng=1
vsb isbb nb 0
xlb nb nb 0 0 sg13_hv_nmos w=10u l=2u ng=1

* probe (bench only): the I_SETB that VC would give, a copy of jq_vi's NM + RM driven through an ideal unity
* buffer so that it does not load VC; compared with its value at the end of the preset
eprb pg 0 vc 0 1
vpp vddp 0 pwl(0 {pwr0*vdd} 1u {vdd})
vpm vddp pd 0
xpm pd pg ps 0 sg13_hv_nmos w=24u l=4u ng=6
xprm ps 0 0 rppd w=1u l=464u b=0

* stand-in: envelope integrator (1 uF, its 1 ms leak and clamps only for a well-posed operating point) and detector pole, bench stimulus only; vpksel=0 gives VPK = AREF (bump run)
bint 0 aenv i = ({kp*1e-6})*(i(vsa)-({icrit}))
camp aenv 0 1u
rleak aenv 0 1k
* clamps keep the operating-point search in range (off between -0.2 and 1 V)
dcl1 aenv ahi dclamp
vhi ahi 0 1.0
dcl2 alo aenv dclamp
vlo alo 0 -0.2
.model dclamp d(is=1e-15 n=1)
bdet dd 0 v = ({vpksel})*v(aenv)+({1-vpksel})*v(aref)
rdet dd vpkm 1k
cdet vpkm 0 1.2732n
lbrk vpkm vpkin {lbrk}
cbrk vpkin vac {cbrk}
vac vac 0 dc 0 ac 1
.nodeset v(aenv)=0.4

* rshunt: 1 Tohm on every node, for the operating point of the closed loop (the switches' common n-well floats with RUN high)
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* --- loop gain: T = -v(vpkm)/v(vpkin)
alterparam lbrk=1e9
alterparam cbrk=1e9
reset
op
let preset_dc = i(vsa)
let idd_ota = -i(vdo)
let idd_vi = -i(vdv) - i(vsa) - i(vsb)
let idd_ua = (idd_ota + idd_vi)*1e6
let idd_ota_ua = idd_ota*1e6
let idd_vi_ua = idd_vi*1e6
echo "idd_ua = $&idd_ua"
echo "idd_ota_ua = $&idd_ota_ua"
echo "idd_vi_ua = $&idd_vi_ua"
ac dec 40 100 10meg
let tl = -v(vpkm)/v(vpkin)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let fc_khz = fc/1e3
let pm_deg = 180 + phc
if pm_deg > 360
  let pm_deg = pm_deg - 360
end
if pm_deg < 0
  let pm_deg = pm_deg + 360
end
echo "fc_khz = $&fc_khz"
echo "pm_deg = $&pm_deg"

* --- +10 % AREF step at 20 us, closed stand-in loop
alterparam lbrk=1n
alterparam cbrk=1f
alterparam astep=0.1
reset
save aenv vsa#branch vc
tran 20n 200u 0 20n
meas tran a0 avg v(aenv) from=15u to=20u
meas tran a1 avg v(aenv) from=180u to=200u
meas tran amax max v(aenv) from=20u to=200u
let overshoot_pct = (amax-a1)/(a1-a0)*100
echo "overshoot_pct = $&overshoot_pct"

* --- RUN rises at 10 us with VPK = AREF: preset and bump
alterparam astep=0
alterparam runv=0
alterparam vpksel=0
reset
save vsa#branch vsb#branch
tran 5n 20u 0 5n
meas tran ip avg vsa#branch from=8u to=10u
meas tran ipb avg vsb#branch from=8u to=10u
meas tran ir avg vsa#branch from=11u to=13u
let preset_ua = ip*1e6
let bump_pct = (ir/ip-1)*100
let match_preset_pct = (ipb/ip-1)*100
echo "preset_ua = $&preset_ua"
echo "bump_pct = $&bump_pct"
echo "match_preset_pct = $&match_preset_pct"

* --- cold start: rails ramp 0 -> vdd over 1 us, IB from 2.35 us, RUN low until 6.4 us later (the kick's
* shortest hold, at 20 MHz), VPK = AREF; t_preset_us: from IB to the last time that ISBA (the preset path) or the
* probe (I_SETB of VC) is outside 2 % of its value at the end of the preset
alterparam pwr0=0
alterparam trun=8.75u
reset
save vsa#branch vpm#branch vc vcp
tran 5n 11.75u 0 5n uic
meas tran ipf avg vsa#branch from=8.25u to=8.7u
meas tran ivf avg vpm#branch from=8.25u to=8.7u
meas tran ica avg vsa#branch from=9.75u to=11.75u
let dpre = abs(vsa#branch/ipf-1)
let dvc = abs(vpm#branch/ivf-1)
meas tran tp1 when dpre=0.02 cross=last from=2.35u to=8.7u
meas tran tp2 when dvc=0.02 cross=last from=2.35u to=8.7u
let t_preset_us = (max(tp1,tp2)-2.35e-6)*1e6
let bump_cold_pct = (ica/ipf-1)*100
echo "t_preset_us = $&t_preset_us"
echo "bump_cold_pct = $&bump_cold_pct"
.endc
.end
