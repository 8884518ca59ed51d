* dcc_win: jq_dcc_cfa sub-deck - window of Y (= VCM) over which every X-stage device keeps Vds - Vdsat >= 50 mV
* DUT: one cell. R1 = 250 ohm rppd from X to VCM; Z outputs into 0 V holds at VCM (read their currents);
* IB, ISETX, ISETB from ideal sources with 100 Mohm || 1 pF; EN/ENB at their on levels through 1 kohm.
* Points: "0.5 MHz" = the ISETX that gives R' = 7.4 kohm, "2 MHz" = the ISETX that gives R' = 1.84 kohm,
* found by an AC sweep of ISETX (25 log steps, 1 to 100 uA) and log-log interpolation.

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
xr1 xr1 VCM 0 rppd w=2u l=1.66u b=0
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
* the bias points at this corner, as in dcc.sp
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
let is05 = isp[0]
let is2 = isp[1]
let is05u = is05*1e6
let is2u = is2*1e6
echo "win_isetx_05_ua = $&is05u"
echo "win_isetx_2_ua = $&is2u"


* window: VCM (and Y about it) from 1.15 to 1.95 V in 10 mV steps; at each, Y = VCM +- 50 mV (the signal peaks), DC
let j = 0
while j < 2
  setplot const
  if j = 0
    let isx = is05
  else
    let isx = is2
  end
  alter iisx dc = $&isx
  let lo = 9
  let hi = -9
  let vc = 1.15
  while vc < 1.955
    setplot const
    alter vcm dc = $&vc
    let sat = 10
    foreach dy -0.05 0.05
      alter vy dc = $dy
      op
      let mn = abs(@n.xdut.xm2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm2.nsg13_hv_pmos[vdss])
      if mn < sat
        let sat = mn
      end
      let mn = abs(@n.xdut.xmc2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmc2.nsg13_hv_pmos[vdss])
      if mn < sat
        let sat = mn
      end
      let mn = abs(@n.xdut.xm6.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm6.nsg13_hv_pmos[vdss])
      if mn < sat
        let sat = mn
      end
      let mn = abs(@n.xdut.xm5.nsg13_hv_nmos[vds]) - abs(@n.xdut.xm5.nsg13_hv_nmos[vdss])
      if mn < sat
        let sat = mn
      end
      let mn = abs(@n.xdut.xm8.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm8.nsg13_hv_pmos[vdss])
      if mn < sat
        let sat = mn
      end
      let mn = abs(@n.xdut.xm3.nsg13_hv_nmos[vds]) - abs(@n.xdut.xm3.nsg13_hv_nmos[vdss])
      if mn < sat
        let sat = mn
      end
      let mn = abs(@n.xdut.xm4.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm4.nsg13_hv_pmos[vdss])
      if mn < sat
        let sat = mn
      end
      let mn = abs(@n.xdut.xms2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xms2.nsg13_hv_pmos[vdss])
      if mn < sat
        let sat = mn
      end
      let mn = abs(@n.xdut.xmsc2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmsc2.nsg13_hv_pmos[vdss])
      if mn < sat
        let sat = mn
      end
      let mn = abs(@n.xdut.xmsb.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmsb.nsg13_hv_pmos[vdss])
      if mn < sat
        let sat = mn
      end
      let mn = abs(@n.xdut.xmsa.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmsa.nsg13_hv_nmos[vdss])
      if mn < sat
        let sat = mn
      end
      let mn = abs(@n.xdut.xmsca.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmsca.nsg13_hv_nmos[vdss])
      if mn < sat
        let sat = mn
      end
      let mn = abs(@n.xdut.xmnm2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmnm2.nsg13_hv_nmos[vdss])
      if mn < sat
        let sat = mn
      end
      let mn = abs(@n.xdut.xmnm6.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmnm6.nsg13_hv_nmos[vdss])
      if mn < sat
        let sat = mn
      end
      let mn = abs(@n.xdut.xmncm6.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmncm6.nsg13_hv_nmos[vdss])
      if mn < sat
        let sat = mn
      end
      set sats = "$&sat"
      destroy all
      setplot const
      let sat = $sats
    end
    if sat >= 0.05
      if vc < lo
        let lo = vc
      end
      if vc > hi
        let hi = vc
      end
    end
    let vc = vc + 0.01
  end
  alter vy dc = 0
  let wmv = 1000*(hi-lo)
  let ctr = (hi+lo)/2
  if j = 0
    echo "ywin_05_lo_v = $&lo"
    echo "ywin_05_hi_v = $&hi"
    echo "ywin_05_mv = $&wmv"
    echo "ywin_05_centre_v = $&ctr"
  else
    echo "ywin_2_lo_v = $&lo"
    echo "ywin_2_hi_v = $&hi"
    echo "ywin_2_mv = $&wmv"
    echo "ywin_2_centre_v = $&ctr"
  end
  let j = j + 1
end
.endc
.end
