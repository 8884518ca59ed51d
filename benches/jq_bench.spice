* jq_bench: the bench around jq_top that every whole-circuit bench shares: sources with the real
* impedances of architecture section 3 and the stated loads.
*   supplies          VDDA {vdd} (plus an optional tone), VDDD {vddd}, each through 0.5 ohm; all
*                     rails ramp up from 0 over t_ramp (1 us): the runs start at power-up (uic), not
*                     from an operating point
*   IBIAS             10 uA into the pin, source 100 Mohm || 1 pF
*   ISETX1, ISETX2    isetx into each pin, driven equal, source 100 Mohm || 1 pF
*   AREF              aref, stepping by daref at t_aref, through 1 kohm
*   EN, RST_N         1.2 V logic through 50 ohm with 1 ns edges; RST_N released at 1.5 us, EN at t_en
*   CLK               fclk (5 to 20 MHz), a digital clock inside the logic's event domain
*   OUT_I, OUT_Q      each 5 pF || 50 kohm to VCMO; READY, FAULT 10 fF each
* Parameters: isetx, aref, daref, t_aref, tone (peak volts on VDDA), ftone, t_tone, t_en, fclk,
* t_ramp.

.subckt jq_bench OUT_I OUT_Q VCMO READY FAULT VDDA
+ isetx=10u aref=0.4 daref=0 t_aref=1 tone=0 ftone=100k t_tone=0 t_en=2u fclk=10Meg t_ramp=1u

* supplies: the bench's ideal rails, then the stated 0.5 ohm
vsa sa0 VSS pwl(0 0 {t_ramp} {vdd})
vtone sa sa0 dc 0 sin(0 {tone} {ftone} {t_tone} 0 0)
rsa sa VDDA 0.5
vsd sd VSS pwl(0 0 {t_ramp} {vddd})
rsd sd VDDD 0.5
* one ground: the bench's reference
vss VSS 0 0

* bench currents into the IP (from the bench's own rail), each with its source impedance
vbr br VSS pwl(0 0 {t_ramp} {vdd})
iib br IBIAS dc 10u
rib IBIAS VSS 100meg
cib IBIAS VSS 1p
ix1 br ISETX1 dc {isetx}
rx1 ISETX1 VSS 100meg
cx1 ISETX1 VSS 1p
ix2 br ISETX2 dc {isetx}
rx2 ISETX2 VSS 100meg
cx2 ISETX2 VSS 1p

* amplitude reference through 1 kohm
var ar VSS pwl(0 {aref} {t_aref} {aref} {t_aref + 1u} {aref + daref})
rar ar AREF 1k

* logic inputs through 50 ohm with 1 ns edges
vrst rs VSS pwl(0 0 1.5u 0 {1.5u + 1n} {vddd})
rrst rs RST_N 50
ven es VSS pwl(0 0 {t_en} 0 {t_en + 1n} {vddd})
ren es EN 50
aclk VSS clk jq_bench_clk
.model jq_bench_clk d_osc cntl_array=[-1 1] freq_array=[{fclk} {fclk}] rise_delay=1n fall_delay=1n

* the IP
xtop VDDA VSS VDDD IBIAS ISETX1 ISETX2 AREF EN RST_N clk OUT_I OUT_Q VCMO READY FAULT jq_top

* stated loads
rli OUT_I VCMO 50k
cli OUT_I VCMO 5p
rlq OUT_Q VCMO 50k
clq OUT_Q VCMO 5p
crdy READY VSS 10f
cflt FAULT VSS 10f
.ends jq_bench
