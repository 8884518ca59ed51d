* jq_cmp block bench: window thresholds / AREF (rising VPK), hysteresis, decision time, AREF shift, own current
* Stimulus: IB sink 10 uA || 100 Meg || 1 pF; AREF and VPK from sources through 1 kohm; each output drives
* a jq_ls_dn (its gate load, as in the circuit).
* DUT1: thresholds by quasi-static sweeps of VPK (up, then down: each point starts from the last, so the
*       hysteresis state is kept), at AREF 0.40, 0.36 and 0.44 V.
* DUT2: VPK steps with 2 % overdrive past each threshold (decision time), output edges and levels.
.param ar1=0.40

.subckt cmpdut vdda vddd arefv vpkv lo hi lod hid
ib ibn 0 10u
rb ibn 0 100meg
cb ibn 0 1p
ra arefv aref 1k
rp vpkv vpk 1k
x1 vdda 0 ibn vpk aref lo hi jq_cmp
xd1 vdda 0 vddd lo lod jq_ls_dn
xd2 vdda 0 vddd hi hid jq_ls_dn
.ends

vdd vdda 0 {vdd}
vddd vddd 0 {vddd}
va1 aref1 0 {ar1}
vp1 vpk1 0 {0.8*ar1} ac 1
vi1 vdda vdda1 0
xc1 vdda1 vddd aref1 vpk1 lo1 hi1 lod1 hid1 cmpdut
va2 aref2 0 {ar1}
vp2 vpk2 0 pwl(0 {0.85*ar1} 5u {0.85*ar1} 5.001u {0.918*ar1} 15u {0.918*ar1} 15.001u {1.05*ar1}
+ 25u {1.05*ar1} 25.001u {1.122*ar1} 35u {1.122*ar1} 35.001u {0.85*ar1})
xc2 vdda vddd aref2 vpk2 lo2 hi2 lod2 hid2 cmpdut

* start-up guess for the op (comparators low; the hysteresis loop has two states near a threshold)
.nodeset v(xc1.x1.ql)=0 v(xc1.x1.qbl)=2.9 v(xc1.x1.qh)=0 v(xc1.x1.qbh)=2.9 v(lo1)=0 v(hi1)=0 v(xc1.x1.o2l)=2.9 v(xc1.x1.o2h)=2.9
.nodeset v(xc2.x1.ql)=0 v(xc2.x1.qbl)=2.9 v(xc2.x1.qh)=0 v(xc2.x1.qbh)=2.9 v(lo2)=0 v(hi2)=0 v(xc2.x1.o2l)=2.9 v(xc2.x1.o2h)=2.9
.csparam ar1c={ar1}
.options method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 rshunt=1e12 num_threads=1
.control
op
let idd_ua = i(vi1)*1e6
let aref_shift_mv = (v(aref1)-v(xc1.aref))*1e3
let vh_v = v(xc1.x1.vh)
print idd_ua aref_shift_mv vh_v
ac lin 1 100k 100k
let cin_vpk_ff = abs(imag(i(vp1)))/(2*3.14159265*100e3)*1e15
print cin_vpk_ff
* thresholds at AREF = 0.40 V
dc vp1 0.32 0.48 0.0001
meas dc vlr when v(lo1)=1.4 rise=1
set s_vlr = "$&vlr"
meas dc vhr when v(hi1)=1.4 rise=1
set s_vhr = "$&vhr"
dc vp1 0.48 0.32 -0.0001
meas dc vlf when v(lo1)=1.4 fall=1
set s_vlf = "$&vlf"
meas dc vhf when v(hi1)=1.4 fall=1
set s_vhf = "$&vhf"
let th_lo_ratio = $s_vlr/ar1c
let th_hi_ratio = $s_vhr/ar1c
let hyst_pct = ( $s_vlr - $s_vlf)/ar1c*100
let hyst_hi_pct = ( $s_vhr - $s_vhf)/ar1c*100
print th_lo_ratio th_hi_ratio hyst_pct hyst_hi_pct
* AREF = 0.36 and 0.44 V
alter va1 dc=0.36
dc vp1 0.28 0.44 0.0001
meas dc vlr2 when v(lo1)=1.4 rise=1
set s_vlr2 = "$&vlr2"
meas dc vhr2 when v(hi1)=1.4 rise=1
set s_vhr2 = "$&vhr2"
dc vp1 0.44 0.28 -0.0001
meas dc vlf2 when v(lo1)=1.4 fall=1
set s_vlf2 = "$&vlf2"
meas dc vhf2 when v(hi1)=1.4 fall=1
set s_vhf2 = "$&vhf2"
let th_lo_036 = $s_vlr2/0.36
let th_hi_036 = $s_vhr2/0.36
let hyst_lo_036_pct = ( $s_vlr2 - $s_vlf2)/0.36*100
let hyst_hi_036_pct = ( $s_vhr2 - $s_vhf2)/0.36*100
print th_lo_036 th_hi_036 hyst_lo_036_pct hyst_hi_036_pct
alter va1 dc=0.44
dc vp1 0.35 0.53 0.0001
meas dc vlr3 when v(lo1)=1.4 rise=1
set s_vlr3 = "$&vlr3"
meas dc vhr3 when v(hi1)=1.4 rise=1
set s_vhr3 = "$&vhr3"
dc vp1 0.53 0.35 -0.0001
meas dc vlf3 when v(lo1)=1.4 fall=1
set s_vlf3 = "$&vlf3"
meas dc vhf3 when v(hi1)=1.4 fall=1
set s_vhf3 = "$&vhf3"
let th_lo_044 = $s_vlr3/0.44
let th_hi_044 = $s_vhr3/0.44
let hyst_lo_044_pct = ( $s_vlr3 - $s_vlf3)/0.44*100
let hyst_hi_044_pct = ( $s_vhr3 - $s_vhf3)/0.44*100
print th_lo_044 th_hi_044 hyst_lo_044_pct hyst_hi_044_pct
* decision time: 2 % overdrive steps (DUT2)
tran 5n 45u
meas tran tl when v(lo2)=1.4 rise=1
meas tran th when v(hi2)=1.4 rise=1
meas tran tld when v(lod2)=0.6 rise=1
let t_dec_lo_us = (tl-5.0005u)*1e6
let t_dec_hi_us = (th-25.0005u)*1e6
let t_dec_us = (t_dec_lo_us+t_dec_hi_us+abs(t_dec_lo_us-t_dec_hi_us))/2
let t_dec_logic_us = (tld-5.0005u)*1e6
print t_dec_us t_dec_lo_us t_dec_hi_us t_dec_logic_us
meas tran out_hi_v min v(lo2) from=10u to=14u
meas tran out_lo_v max v(lo2) from=1u to=4u
meas tran vh_dip_v min v(xc2.x1.vh) from=4u to=45u
.endc
.end
