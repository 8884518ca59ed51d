* jq_vi block bench: I_SETB against VC (DC sweep, RUN high), preset (RUN low), ISBA/ISBB match, output compliance
* Loads: NMOS diodes to VSS as at the DCC-CFA's ISETB pins (about 0.8 V at 8.5 uA), sensed by 0 V sources; for the
* compliance sweep ISBA is held by a voltage source from 0.5 to 1.2 V.  IB from an ideal 10 uA sink,
* 100 Mohm || 1 pF; VC from an ideal source (it is the OTA's high-impedance output node in the circuit).
* IAP: the I_A/4 that DCC-CFA B sinks, 3.4 uA (I_A = 13.6 uA, ISETX 12 uA, 1 MHz at tt), 100 Mohm || 1 pF.
.param runv=1 vcv=1.2

vdd vdda 0 {vdd}
ib ib 0 10u
rib ib 0 100meg
cib ib 0 1p
vc vc 0 {vcv}
vrun run0 0 {runv*(vdd-0.3)}
rrun run0 run 1k
vrunb runb0 0 {vdd-runv*3.0}
rrunb runb0 runb 1k

iap iap 0 3.4u
riap iap 0 100meg
ciap iap 0 1p
xdut vdda 0 ib vc run runb isba isbb vcp iap jq_vi

vsa isba na 0
vsh na nd 0
xla nd nd 0 0 sg13_hv_nmos w=10u l=2u ng=1
vsb isbb nb 0
xlb nb nb 0 0 sg13_hv_nmos w=10u l=2u ng=1

.options method=gear reltol=1e-4
.control
set num_threads=1

* --- RUN low: preset
alterparam runv=0
reset
op
let preset_ua = i(vsa)*1e6
let mpre = abs(i(vsb)/i(vsa)-1)*100
let vcp_v = v(vcp)
echo "preset_ua = $&preset_ua"
echo "vcp_v = $&vcp_v"
set mpre = "$&mpre"
let vtop = v(vdda)-0.9
set vt = "$&vtop"

* --- RUN high: sweep VC over the OTA's output range
alterparam runv=1
reset
dc vc 0.5 $vt 0.01
let ia = i(vsa)
let ib2 = i(vsb)
meas dc imin min ia
meas dc imax max ia
let isb_min_ua = imin*1e6
let isb_max_ua = imax*1e6
let gv = deriv(ia)
meas dc vop find v(vc) when ia=8.5e-6
meas dc gop find gv when ia=8.5e-6
let gvi_ua_per_v = gop*1e6
let mm = abs(ib2/ia-1)*100
meas dc msw max mm from=0.9 to=$vt
let match_pct = msw
if $mpre > match_pct
  let match_pct = $mpre
end
echo "isb_min_ua = $&isb_min_ua"
echo "isb_max_ua = $&isb_max_ua"
echo "gvi_ua_per_v = $&gvi_ua_per_v"
echo "vc_op_v = $&vop"
echo "match_pct = $&match_pct"
meas dc vc25 find v(vc) when ia=25e-6
echo "vc_25ua_v = $&vc25"
set vc25 = "$&vc25"

* --- compliance: the ISBA pin moved from 0.5 to 1.2 V (vsh in series with its diode), at 25 uA and at the preset
alter vc dc = $vc25
dc vsh -0.6 0.5 0.01
let vpin = v(isba)
let ia = i(vsa)
meas dc i05 find ia when vpin=0.5
meas dc i12 find ia when vpin=1.2
let c25 = abs(i05/i12-1)*100
set c25 = "$&c25"
alterparam runv=0
reset
dc vsh -0.6 0.6 0.01
let vpin = v(isba)
let ia = i(vsa)
meas dc j05 find ia when vpin=0.5
meas dc j12 find ia when vpin=1.2
let cpr = abs(j05/j12-1)*100
let compl_pct = $c25
if cpr > compl_pct
  let compl_pct = cpr
end
echo "compl_pct = $&compl_pct"
.endc
.end
