* jq_vcm block bench: VCM and ratio, VKICK - VCM, output impedances at 2 MHz, DC shift over the load range,
* loop phase margins (broken at the sense pins with an L/C break, real loads), own current, off current
* Stimulus: IB sink 10 uA || 100 Meg || 1 pF (0 when off: jq_bias is off then); EN/ENB through 1 kohm.
* VCM load: DC current into VCM from VDDA (ideal || 100 Meg || 1 pF), 50 uA sunk nominal, range -20..+120 uA;
* VCMO load: two 5 pF || 50 kohm loads to the outputs (sources at VDDA/2; +-400 mV, 2 MHz, quadrature in tran).
.param vxh={min(vdd-0.45,3.3)} vxbl=0.45 il=50u

* ---------------- DUT1: closed loops, DC, Zout, ripple, off current ----------------
vc1 vdda vp1 0
ib1 ib1 0 10u
rb1 ib1 0 100meg
cb1 ib1 0 1p
ven1 en1s 0 {vxh}
ren1 en1s en1 1k
venb1 enb1s 0 {vxbl}
renb1 enb1s enb1 1k
x1 vp1 0 ib1 en1 enb1 vcm1 vcm1 vcmo1 vcmo1 vk1 jq_vcm
il1 vdda vcm1 dc {il} sin(0 0 2meg) ac 0
rl1 vdda vcm1 100meg
cl1 vdda vcm1 1p
iz1 0 vcm1 dc 0 ac 1
iz2 0 vcmo1 dc 0 ac 0
vo1 oi1 0 dc {0.5*vdd} sin({0.5*vdd} 0 2meg)
vo2 oq1 0 dc {0.5*vdd} sin({0.5*vdd} 0 2meg 0 0 90)
ro1 oi1 vcmo1 50k
co1 oi1 vcmo1 5p
ro2 oq1 vcmo1 50k
co2 oq1 vcmo1 5p

* ---------------- DUT2: VCM loop broken at VCMS; DUT3: VCMO loop broken at VCMOS ----------------
* (own EN/ENB sources: in the transient these open-loop copies must not couple into DUT1)
ven2 en2s 0 {vxh}
ren2 en2s en2 1k
venb2 enb2s 0 {vxbl}
renb2 enb2s enb2 1k
ven3 en3s 0 {vxh}
ren3 en3s en3 1k
venb3 enb3s 0 {vxbl}
renb3 enb3s enb3 1k
ib2 ib2 0 10u
rb2 ib2 0 100meg
cb2 ib2 0 1p
x2 vdda 0 ib2 en2 enb2 vcm2 vcms2 vcmo2 vcmo2 vk2 jq_vcm
lb2 vcm2 vcms2 1g
cbr2 vcms2 vt2 1
vt2 vt2 0 dc 0 ac 1
il2 vdda vcm2 dc {il}
rl2 vdda vcm2 100meg
cl2 vdda vcm2 1p
cx2 vcm2 0 1f
vo21 oi2 0 {0.5*vdd}
ro21 oi2 vcmo2 50k
co21 oi2 vcmo2 5p
ro22 oi2 vcmo2 50k
co22 oi2 vcmo2 5p
ib3 ib3 0 10u
rb3 ib3 0 100meg
cb3 ib3 0 1p
x3 vdda 0 ib3 en3 enb3 vcm3 vcm3 vcmo3 vcmos3 vk3 jq_vcm
lb3 vcmo3 vcmos3 1g
cbr3 vcmos3 vt3 1
vt3 vt3 0 dc 0 ac 1
il3 vdda vcm3 dc {il}
rl3 vdda vcm3 100meg
cl3 vdda vcm3 1p
vo31 oi3 0 {0.5*vdd}
ro31 oi3 vcmo3 50k
co31 oi3 vcmo3 5p
ro32 oi3 vcmo3 50k
co32 oi3 vcmo3 5p

vdd vdda 0 {vdd}
.csparam vddc={vdd}
.options method=gear reltol=1e-4 num_threads=1
.control
op
let vcm_v = v(vcm1)
let vcm_ratio = v(vcm1)/vddc
let vkick_mv = (v(vk1)-v(vcm1))*1e3
let vcmo_err_mv = (v(vcmo1)-v(vcm1))*1e3
let idd_ua = i(vc1)*1e6
print vcm_v vcm_ratio vkick_mv vcmo_err_mv idd_ua
* output impedances at 2 MHz (DUT1, 50 uA sunk into VCM)
ac dec 20 10k 100meg
meas ac zout_vcm_ohm find vm(vcm1) at=2meg
meas ac zvcm_05 find vm(vcm1) at=0.5meg
meas ac zvcm_dc find vm(vcm1) at=10k
* loop gains
let tv = -v(vcm2)/v(vcms2)
let tvo = -v(vcmo3)/v(vcmos3)
let tvdb = db(tv)
let tvodb = db(tvo)
meas ac ugf_vcm when tvdb=0 fall=1
meas ac ph_vcm find vp(tv) when tvdb=0 fall=1
meas ac ugf_vcmo when tvodb=0 fall=1
meas ac ph_vcmo find vp(tvo) when tvodb=0 fall=1
meas ac t0_vcm_db find tvdb at=10k
let pm_vcm_deg = 180+ph_vcm*180/pi
let pm_vcmo_deg = 180+ph_vcmo*180/pi
print pm_vcm_deg pm_vcmo_deg
alter iz1 acmag=0
alter iz2 acmag=1
ac dec 20 10k 100meg
meas ac zout_vcmo_ohm find vm(vcmo1) at=2meg
meas ac zvcmo_05 find vm(vcmo1) at=0.5meg
* VCM loop with 2 pF more outside
alter cx2 = 2p
ac dec 20 10k 100meg
let tv = -v(vcm2)/v(vcms2)
let tvdb = db(tv)
meas ac ph_vcm2p find vp(tv) when tvdb=0 fall=1
let pm_vcm_2p_deg = 180+ph_vcm2p*180/pi
print pm_vcm_2p_deg
* DC shift over the load range (-20 uA sourced .. 120 uA sunk)
dc il1 -20u 120u 10u
let vv = v(vcm1)
let dvcm_mv = (vv[0]-vv[14])*1e3
let vco = v(vcmo1)-v(vcm1)
let vcmo_err_max_mv = vecmax(abs(vco))*1e3
print dvcm_mv vcmo_err_max_mv
* Zout of VCM at the ends of the DC load range
alter iz1 acmag=1
alter iz2 acmag=0
alter il1 dc=-20u
ac lin 1 2meg 2meg
let zout_vcm_src20_ohm = vm(vcm1)
print zout_vcm_src20_ohm
alter il1 dc=120u
ac lin 1 2meg 2meg
let zout_vcm_snk120_ohm = vm(vcm1)
print zout_vcm_snk120_ohm
* large signal at 2 MHz: VCM load 50 uA sunk + 60 uA peak; outputs +-400 mV in quadrature into the VCMO loads
alter il1 dc=50u
alter @il1[sin] = [ 50u 60u 2meg ]
let vhalf = vddc/2
alter @vo1[sin] = [ $&vhalf 0.4 2meg ]
alter @vo2[sin] = [ $&vhalf 0.4 2meg 0 0 90 ]
tran 2n 12u
* settling: envelope of VCM in the last 4 us must be the 2 MHz ripple alone (no oscillation)
meas tran vcm_pp pp v(vcm1) from=8u to=12u
meas tran vcmo_pp pp v(vcmo1) from=8u to=12u
meas tran vcm_avg avg v(vcm1) from=8u to=12u
let ripple_vcm_mv = vcm_pp/2*1e3
let ripple_vcmo_mv = vcmo_pp/2*1e3
let zls_vcm_ohm = vcm_pp/2/60u
print ripple_vcm_mv ripple_vcmo_mv zls_vcm_ohm
* off: EN low, IB zero (jq_bias off)
alter ven1 dc=0
alter venb1 dc=$&vddc
alter ib1 dc=0
alter ib2 dc=0
alter ib3 dc=0
alter il1 dc=0
alter @il1[sin] = [ 0 0 2meg ]
op
let ioff_ua = i(vc1)*1e6
let vcm_off_v = v(vcm1)
print ioff_ua vcm_off_v
.endc
.end
