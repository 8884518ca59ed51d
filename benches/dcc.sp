* dcc: jq_dcc_cfa block bench - tuning law R'(ISETX), Ix HD3, X-stage saturation, X-to-Z phase, B accuracy, I_A, IDD, buffer
* DUT: one cell. R1 = 250 ohm rppd from X to VCM; Z outputs into 0 V holds at VCM (read their currents);
* IB, ISETX, ISETB from ideal sources with 100 Mohm || 1 pF; EN/ENB at their on levels through 1 kohm.
* Points: "0.5 MHz" = the ISETX that gives R' = 7.4 kohm, "2 MHz" = the ISETX that gives R' = 1.84 kohm,
* found by an AC sweep of ISETX (25 log steps, 1 to 100 uA) and log-log interpolation.

* the core's passives (R1 among them): one R1 for the core and this bench
.include $ROOT/spice/jq_core.spice

xdut VDDA 0 VCM IB ISETX ISETB EN ENB Y X ZP ZN ZB W O IAO jq_dcc_cfa

vdda VDDA 0 {vdd}
vcm VCM 0 {0.5*vdd}
* bias current of jq_bias: 10 uA out of IB
iib IB 0 10u
rib IB 0 100meg
cib IB 0 1p
* tuning and gain-cell currents into their pins
iisx 0 ISETX 10u
risx ISETX 0 100meg
cisx ISETX 0 1p
iisb 0 ISETB 8.5u
risb ISETB 0 100meg
cisb ISETB 0 1p
* enable pair from the level shifter: EN high (min(VDDA, 3.3 V)), ENB low, through 1 kohm, 1 ns edges
ven en0 0 pwl(0 {min(vdd,3.3)} 1 {min(vdd,3.3)})
ren en0 EN 1k
venb enb0 0 pwl(0 {max(0,vdd-3.3)} 1 {max(0,vdd-3.3)})
renb enb0 ENB 1k
* Y about VCM: AC 1 for the small-signal runs, a sine for the transients (amplitude set in .control)
vy Y VCM dc 0 ac 1 sin(0 0 1meg)
* X: R1 = 250 ohm rppd to VCM, the 0 V source reads Ix (current out of X)
vxm X xr1 0
xr1 xr1 VCM 0 rppd w={jq_r1_w} l={jq_r1_l} b=0
* Z outputs held at VCM; i(vz*) = current out of the pin
vzp ZP VCM 0
vzn ZN VCM 0
vzb ZB VCM 0
* IAO held at 1.0 V; -i(viao) = the current it sinks
viao IAO iao0 0
via0 iao0 0 1.0
* buffer: W about VCM, O into 5 pF || 50 kohm to VCMO (= VCM)
vw W VCM dc 0 sin(0 0 2meg)
clo O VCM 5p
rlo O VCM 50k

.control
set num_threads=1
option method=gear reltol=1e-4
set specwindow=none
* only what the figures use (device vds/vdss for the saturation margins)
save vxm#branch viao#branch vdda#branch vzp#branch vzn#branch vzb#branch X VCM VDDA O W
save @n.xdut.xm2.nsg13_hv_pmos[vds] @n.xdut.xm2.nsg13_hv_pmos[vdss]
save @n.xdut.xmc2.nsg13_hv_pmos[vds] @n.xdut.xmc2.nsg13_hv_pmos[vdss]
save @n.xdut.xm6.nsg13_hv_pmos[vds] @n.xdut.xm6.nsg13_hv_pmos[vdss]
save @n.xdut.xm5.nsg13_hv_nmos[vds] @n.xdut.xm5.nsg13_hv_nmos[vdss]
save @n.xdut.xm8.nsg13_hv_pmos[vds] @n.xdut.xm8.nsg13_hv_pmos[vdss]
save @n.xdut.xm3.nsg13_hv_nmos[vds] @n.xdut.xm3.nsg13_hv_nmos[vdss]
save @n.xdut.xm4.nsg13_hv_pmos[vds] @n.xdut.xm4.nsg13_hv_pmos[vdss]
save @n.xdut.xms2.nsg13_hv_pmos[vds] @n.xdut.xms2.nsg13_hv_pmos[vdss]
save @n.xdut.xmsc2.nsg13_hv_pmos[vds] @n.xdut.xmsc2.nsg13_hv_pmos[vdss]
save @n.xdut.xmsb.nsg13_hv_pmos[vds] @n.xdut.xmsb.nsg13_hv_pmos[vdss]
save @n.xdut.xmsa.nsg13_hv_nmos[vds] @n.xdut.xmsa.nsg13_hv_nmos[vdss]
save @n.xdut.xmsca.nsg13_hv_nmos[vds] @n.xdut.xmsca.nsg13_hv_nmos[vdss]
save @n.xdut.xmnm2.nsg13_hv_nmos[vds] @n.xdut.xmnm2.nsg13_hv_nmos[vdss]
save @n.xdut.xmnm6.nsg13_hv_nmos[vds] @n.xdut.xmnm6.nsg13_hv_nmos[vdss]
save @n.xdut.xmncm6.nsg13_hv_nmos[vds] @n.xdut.xmncm6.nsg13_hv_nmos[vdss]

* ---------------- tuning law: R'(ISETX) by AC at 1 kHz ------------------------------------
* table points
foreach is 1 2 5 10 20 50 100
  let isv = $is*1e-6
  alter iisx dc = $&isv
  ac lin 1 1k 1k
  let rpv = 1/real(vxm#branch)
  * R1 itself at this corner: V(X)-V(VCM) over Ix
  let r1v = real((v(X)-v(VCM))/vxm#branch)
  let rpk = rpv/1000
  let rxk = (rpv-r1v)/1000
  echo "rp_{$is}u_kohm = $&rpk"
  if $is = 1
    echo "rx_1u_kohm = $&rxk"
  end
  if $is = 10
    echo "rx_10u_kohm = $&rxk"
  end
  if $is = 100
    echo "rx_100u_kohm = $&rxk"
  end
  destroy all
end

* fine sweep for the two bias points
setplot const
let nsw = 25
let isl = vector(nsw)
let rpl = vector(nsw)
let k = 0
while k < nsw
  let isl[k] = 1e-6*exp(ln(100)*k/(nsw-1))
  let ik = isl[k]
  alter iisx dc = $&ik
  ac lin 1 1k 1k
  let rpv = 1/real(vxm#branch)
  set rps = "$&rpv"
  setplot const
  let rpl[k] = $rps
  destroy all
  let k = k + 1
end
setplot const
* monotonic: every step lowers R'
let mono = 1
let k = 0
while k < nsw-1
  if rpl[k+1] >= rpl[k]
    let mono = 0
  end
  let k = k + 1
end
echo "tune_monotonic = $&mono"
* log-log interpolation
let tgt = vector(2)
let tgt[0] = 7400
let tgt[1] = 1840
let isp = vector(2)
let j = 0
while j < 2
  let isp[j] = -1
  let k = 0
  while k < nsw-1
    if (rpl[k] >= tgt[j]) & (rpl[k+1] < tgt[j])
      let fr = (ln(tgt[j])-ln(rpl[k]))/(ln(rpl[k+1])-ln(rpl[k]))
      let isp[j] = exp(ln(isl[k]) + fr*(ln(isl[k+1])-ln(isl[k])))
    end
    let k = k + 1
  end
  let j = j + 1
end
* no crossing: the bench cannot place its bias points, and stops with an error (never runs on with -1)
if (isp[0] < 0) | (isp[1] < 0)
  echo "error: R' never crosses 7.4 or 1.84 kohm between 1 and 100 uA; no bias point"
  quit 1
end
let is05 = isp[0]
let is2 = isp[1]
let is05u = is05*1e6
let is2u = is2*1e6
echo "isetx_05_ua = $&is05u"
echo "isetx_2_ua = $&is2u"

* ---------------- at each bias point ----------------------------------------------------
* saturation probes: every X-stage device (outputs M3/M4, level diodes M5/M8, follower pair M2/M6,
* the follower's cascode MC2, the chain's current sources MS2/MSC2, MSB, MSA/MSCA and the N-sink mirror
* MNM2/MNM6/MNCM6): margin = |vds| - |vdss| from the PSP operating-point probes
let bmax = 0
let j = 0
while j < 2
  setplot const
  if j = 0
    let isx = is05
    let fy = 0.5e6
  else
    let isx = is2
    let fy = 2e6
  end
  alter iisx dc = $&isx
  alter iisb dc = 8.5u
  alter @vy[sin] = [ 0 0 1meg ]
  op
  let iam = -4*i(viao)
  let iddm = -i(vdda)
  set ias = "$&iam"
  let iau = iam*1e6
  let iddu = iddm*1e6
  let ixdc = i(vxm)
  set ixs = "$&ixdc"
  let vddv = v(VDDA)
  set vdds = "$&vddv"
  if j = 0
    echo "ia_05_ua = $&iau"
    echo "idd_05_ua = $&iddu"
  else
    echo "ia_2m_ua = $&iau"
    echo "idd_2m_ua = $&iddu"
  end
  * X-stage DC offset seen at X (mV, across R1) and as open-circuit offset via R'
  ac lin 1 1k 1k
  let vosm = 1000*$ixs/real(vxm#branch)
  if j = 0
    echo "vos_05_mv = $&vosm"
  else
    echo "vos_2_mv = $&vosm"
  end
  destroy all
  * B accuracy: B = I_SETB/I_A over 0.2 ... 2.5 with I_SETB kept within 2 ... 25 uA
  setplot const
  let bl = vector(7)
  let bl[0] = 0.2
  let bl[1] = 0.31
  let bl[2] = 0.5
  let bl[3] = 0.93
  let bl[4] = 1.25
  let bl[5] = 1.8
  let bl[6] = 2.5
  let m = 0
  while m < 7
    setplot const
    let bn = bl[m]
    let isb = bn*$ias
    if (isb >= 1.99e-6) & (isb <= 25.01e-6)
      alter iisb dc = $&isb
      ac lin 1 1k 1k
      let bm = real(vzb#branch/vxm#branch)
      let be = 100*abs(bm/bn - 1)
      set bes = "$&be"
      setplot const
      if $bes > bmax
        let bmax = $bes
      end
      destroy all
    end
    let m = m + 1
  end
  setplot const
  alter iisb dc = 8.5u
  * X-to-Z phase at 2 MHz (2 MHz point): lag of ZP, -ZN, ZB against Ix (the row: the largest magnitude); and Y to Ix
  if j = 1
    ac lin 1 2meg 2meg
    let pzp = -180/pi*cph(vzp#branch/vxm#branch)
    let pzn = -180/pi*cph(-vzn#branch/vxm#branch)
    let pzb = -180/pi*cph(vzb#branch/vxm#branch)
    let pyx = -180/pi*cph(vxm#branch)
    * the row takes the largest magnitude: a lead counts as much as a lag
    let pw = abs(pzp)
    if abs(pzn) > pw
      let pw = abs(pzn)
    end
    if abs(pzb) > pw
      let pw = abs(pzb)
    end
    echo "phase_zp_2m_deg = $&pzp"
    echo "phase_zn_2m_deg = $&pzn"
    echo "phase_zb_2m_deg = $&pzb"
    echo "phase_xz_2m_deg = $&pw"
    echo "phase_yx_2m_deg = $&pyx"
    destroy all
    * output resistance of ZP, ZN, ZB: 1 V AC on each hold in turn, Y AC off
    alter @vy[acmag] = 0
    foreach zz zp zn zb
      alter @v{$zz}[acmag] = 1
      ac lin 1 1k 1k
      let ro = 1e-6/abs(real(v{$zz}#branch))
      echo "rout_{$zz}_mohm = $&ro"
      alter @v{$zz}[acmag] = 0
      destroy all
    end
    alter @vy[acmag] = 1
    * compliance: Z/Ix gain with the Z pin held at VCM +- 0.45 V, against the gain at VCM
    ac lin 1 1k 1k
    let g0p = real(vzp#branch/vxm#branch)
    let g0n = real(vzn#branch/vxm#branch)
    let g0b = real(vzb#branch/vxm#branch)
    set g0ps = "$&g0p"
    set g0ns = "$&g0n"
    set g0bs = "$&g0b"
    destroy all
    setplot const
    let cerr = 0
    foreach dz 0.45 -0.45
      alter vzp dc = $dz
      alter vzn dc = $dz
      alter vzb dc = $dz
      ac lin 1 1k 1k
      let e1 = 100*abs(real(vzp#branch/vxm#branch)/$g0ps - 1)
      let e2 = 100*abs(real(vzn#branch/vxm#branch)/$g0ns - 1)
      let e3 = 100*abs(real(vzb#branch/vxm#branch)/$g0bs - 1)
      set es = "$&e1 $&e2 $&e3"
      setplot const
      foreach ee $es
        if $ee > cerr
          let cerr = $ee
        end
      end
      destroy all
    end
    alter vzp dc = 0
    alter vzn dc = 0
    alter vzb dc = 0
    echo "z_compl_err_pct = $&cerr"
  end
  * transient: 50 mV peak on Y at the point's frequency; 3 cycles settle, 2 measured
  setplot const
  let tp = 1/fy
  let tst = 3*tp
  let tsp = 5*tp
  let tmx = tp/400
  alter @vy[sin] = [ 0 0.05 $&fy ]
  tran $&tmx $&tsp $&tst $&tmx
  fourier $&fy vxm#branch
  if j = 0
    let hm = fourier11[1]
  else
    let hm = fourier21[1]
  end
  let hd3 = 100*hm[3]/hm[1]
  let hd2 = 100*hm[2]/hm[1]
  let ixpk = hm[1]*1e6
  let sat = 10
  let mn = minimum(abs(@n.xdut.xm2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm2.nsg13_hv_pmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let mn = minimum(abs(@n.xdut.xmc2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmc2.nsg13_hv_pmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let mn = minimum(abs(@n.xdut.xm6.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm6.nsg13_hv_pmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let mn = minimum(abs(@n.xdut.xm5.nsg13_hv_nmos[vds]) - abs(@n.xdut.xm5.nsg13_hv_nmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let mn = minimum(abs(@n.xdut.xm8.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm8.nsg13_hv_pmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let mn = minimum(abs(@n.xdut.xm3.nsg13_hv_nmos[vds]) - abs(@n.xdut.xm3.nsg13_hv_nmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let mn = minimum(abs(@n.xdut.xm4.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm4.nsg13_hv_pmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let mn = minimum(abs(@n.xdut.xms2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xms2.nsg13_hv_pmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let mn = minimum(abs(@n.xdut.xmsc2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmsc2.nsg13_hv_pmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let mn = minimum(abs(@n.xdut.xmsb.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmsb.nsg13_hv_pmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let mn = minimum(abs(@n.xdut.xmsa.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmsa.nsg13_hv_nmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let mn = minimum(abs(@n.xdut.xmsca.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmsca.nsg13_hv_nmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let mn = minimum(abs(@n.xdut.xmnm2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmnm2.nsg13_hv_nmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let mn = minimum(abs(@n.xdut.xmnm6.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmnm6.nsg13_hv_nmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let mn = minimum(abs(@n.xdut.xmncm6.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmncm6.nsg13_hv_nmos[vdss]))
  if mn < sat
    let sat = mn
  end
  let satmv = 1000*sat
  if j = 0
    echo "hd3_05_pct = $&hd3"
    echo "hd2_05_pct = $&hd2"
    echo "ix_05_pk_ua = $&ixpk"
    echo "sat_min_05_mv = $&satmv"
  else
    echo "hd3_2_pct = $&hd3"
    echo "hd2_2_pct = $&hd2"
    echo "ix_2_pk_ua = $&ixpk"
    echo "sat_min_2_mv = $&satmv"
  end
  destroy all
  alter @vy[sin] = [ 0 0 1meg ]
  let j = j + 1
end
setplot const
echo "b_err_pct = $&bmax"

* ---------------- buffer O = W: 400 mV peak at 2 MHz, 5 pF || 50 kohm ------------------------
alter iisx dc = $&is2
alter @vw[sin] = [ 0 0.4 2meg ]
tran 1.25n 2.5u 1.5u 1.25n
let vo = v(O)-v(VCM)
let vwi = v(W)-v(VCM)
fourier 2meg vo vwi
let om = fourier31[1]
let op = fourier31[2]
let wm = fourier32[1]
let wp = fourier32[2]
let bg = om[1]/wm[1]
let bph = wp[1]-op[1]
echo "buf_gain = $&bg"
echo "buf_thd_pct = $&thd31"
echo "buf_phase_deg = $&bph"
destroy all
alter @vw[sin] = [ 0 0 2meg ]

* ---------------- power-down: EN low, ENB high; jq_bias then sinks nothing ---------------------
alter iib dc = 0
alter @ven[pwl] = [ 0 0 1 0 ]
alter @venb[pwl] = [ 0 $vdds 1 $vdds ]
op
let ioff = -1e6*i(vdda)
echo "idd_off_ua = $&ioff"
rusage cputime
.endc
.end
