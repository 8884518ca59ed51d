* jq_bias block bench: output currents, spread, off leakage, settling after EN, supply pushing, own current
* DUT1: EN steps low->high at 2 us (settling, off state at t=0).  DUT2: enabled, for pushing and compliance.
* Bench stimulus only: IBIAS as ideal 10 uA || 100 Meg || 1 pF from VDDA; EN/ENB through 1 kohm, 1 ns edges;
* each output sinks from a PMOS diode at VDDA, as in the blocks.
.param vxh={min(vdd-0.45,3.3)} vxbl=0.45
.param ibias=10u

* ---------------- DUT1: enable step ----------------
vdd1 vdda1 0 {vdd}
ib1  vdda1 ibias1 {ibias}
rb1  vdda1 ibias1 100meg
cb1  vdda1 ibias1 1p
ven1 en1s 0 pwl(0 0 2u 0 2.001u {vxh})
ren1 en1s en1 1k
venb1 enb1s 0 pwl(0 {vdd} 2u {vdd} 2.001u {vxbl})
renb1 enb1s enb1 1k
x1 vdda1 0 ibias1 en1 enb1 o11 o12 o13 o14 o15 o16 o17 jq_bias
vm11 vdda1 d11 0
vm12 vdda1 d12 0
vm13 vdda1 d13 0
vm14 vdda1 d14 0
vm15 vdda1 d15 0
vm16 vdda1 d16 0
vm17 vdda1 d17 0
xl11 o11 o11 d11 vdda1 sg13_hv_pmos w=10u l=1u
xl12 o12 o12 d12 vdda1 sg13_hv_pmos w=10u l=1u
xl13 o13 o13 d13 vdda1 sg13_hv_pmos w=10u l=1u
xl14 o14 o14 d14 vdda1 sg13_hv_pmos w=10u l=1u
xl15 o15 o15 d15 vdda1 sg13_hv_pmos w=10u l=1u
xl16 o16 o16 d16 vdda1 sg13_hv_pmos w=10u l=1u
xl17 o17 o17 d17 vdda1 sg13_hv_pmos w=10u l=1u

* ---------------- DUT2: enabled; IB_CMP forced by vt for compliance ----------------
vdd2 vdda2 0 {vdd}
ib2  vdda2 ibias2 {ibias}
rb2  vdda2 ibias2 100meg
cb2  vdda2 ibias2 1p
ven2 en2s 0 {vxh}
ren2 en2s en2 1k
venb2 enb2s 0 {vxbl}
renb2 enb2s enb2 1k
vss2 vs2 0 0
vpin2 vdda2 vp2 0
x2 vp2 vs2 ibias2 en2 enb2 o21 o22 o23 o24 o25 o26 o27 jq_bias
vm21 vdda2 d21 0
vm22 vdda2 d22 0
vm23 vdda2 d23 0
vm24 vdda2 d24 0
vm25 vdda2 d25 0
vm26 vdda2 d26 0
xl21 o21 o21 d21 vdda2 sg13_hv_pmos w=10u l=1u
xl22 o22 o22 d22 vdda2 sg13_hv_pmos w=10u l=1u
xl23 o23 o23 d23 vdda2 sg13_hv_pmos w=10u l=1u
xl24 o24 o24 d24 vdda2 sg13_hv_pmos w=10u l=1u
xl25 o25 o25 d25 vdda2 sg13_hv_pmos w=10u l=1u
xl26 o26 o26 d26 vdda2 sg13_hv_pmos w=10u l=1u
vt o27 0 {vdd-1}

.csparam vddc={vdd}
.options method=gear reltol=1e-4 num_threads=1
.control
set wr_singlescale
op
let i1 = i(vm21)
let i2 = i(vm22)
let i3 = i(vm23)
let i4 = i(vm24)
let i5 = i(vm25)
let i6 = i(vm26)
let i7 = -i(vt)
let imean = (i1+i2+i3+i4+i5+i6+i7)/7
let iv = vector(7)
let iv[0] = i1
let iv[1] = i2
let iv[2] = i3
let iv[3] = i4
let iv[4] = i5
let iv[5] = i6
let iv[6] = i7
let imax = vecmax(iv)
let imin = vecmin(iv)
let ib_ua = imean*1e6
let ib_spread_pct = (imax-imin)/imean*100
let idd_ua = (i(vss2) - (i1+i2+i3+i4+i5+i6+i7))*1e6
let ivdda_pin_na = -i(vpin2)*1e9
print ib_ua ib_spread_pct idd_ua ivdda_pin_na
* off state (DUT1 at t=0, EN low)
let f1 = abs(i(vm11))
let f2 = abs(i(vm12))
let f3 = abs(i(vm13))
let f4 = abs(i(vm14))
let f5 = abs(i(vm15))
let f6 = abs(i(vm16))
let f7 = abs(i(vm17))
let fv = vector(7)
let fv[0] = f1
let fv[1] = f2
let fv[2] = f3
let fv[3] = f4
let fv[4] = f5
let fv[5] = f6
let fv[6] = f7
let ib_off_na = vecmax(fv)*1e9
print ib_off_na
* compliance and output resistance of IB_CMP (DUT2)
dc vt 0.6 $&vddc 0.01
let it = -i(vt)
meas dc i_1v0 find it at=1.0
let vtop = vddc-0.05
meas dc i_top find it at=$&vtop
meas dc i_0v8 find it at=0.8
let rout_mohm = (vtop-1.0)/(i_top-i_1v0)/1e6
let comp_err_pct = (i_1v0-i_top)/i_top*100
let i08_err_pct = (i_0v8-i_top)/i_top*100
print rout_mohm comp_err_pct i08_err_pct
* supply pushing (DUT2, VDDA 3.0 -> 3.6 with EN fixed)
dc vdd2 3.0 3.6 0.3
let im = (i(vm21)+i(vm22)+i(vm23)+i(vm24)+i(vm25)+i(vm26))/6
let push_pct_v = abs((im[2]-im[0])/im[1]/0.6*100)
print push_pct_v
* enable settling (DUT1)
tran 5n 20u
let a1 = i(vm11)
let a2 = i(vm12)
let a3 = i(vm13)
let a4 = i(vm14)
let a5 = i(vm15)
let a6 = i(vm16)
let a7 = i(vm17)
meas tran fin1 find a1 at=19.9u
meas tran fin2 find a2 at=19.9u
meas tran fin3 find a3 at=19.9u
meas tran fin4 find a4 at=19.9u
meas tran fin5 find a5 at=19.9u
meas tran fin6 find a6 at=19.9u
meas tran fin7 find a7 at=19.9u
let e1 = abs(a1/fin1-1)
let e2 = abs(a2/fin2-1)
let e3 = abs(a3/fin3-1)
let e4 = abs(a4/fin4-1)
let e5 = abs(a5/fin5-1)
let e6 = abs(a6/fin6-1)
let e7 = abs(a7/fin7-1)
let ea = (e1+e2+abs(e1-e2))/2
let eb = (e3+e4+abs(e3-e4))/2
let ec = (e5+e6+abs(e5-e6))/2
let ed = (ea+eb+abs(ea-eb))/2
let ee = (ec+e7+abs(ec-e7))/2
let emax = (ed+ee+abs(ed-ee))/2
meas tran tlast when emax=0.01 cross=last
let t_settle_us = (tlast-2u)*1e6
let peak_ua = vecmax(a1)*1e6
print t_settle_us peak_ua
.endc
.end
