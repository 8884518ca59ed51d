* jq_top: Juniper-quad with the pins of architecture section 3.
*   VDDA VSS            analog supply 3.0 to 3.6 V, one ground for analog and logic
*   VDDD                logic supply 1.08 to 1.32 V
*   IBIAS               bench current into the IP, 10 uA
*   ISETX1 ISETX2       bench tuning currents into the IP, 1 to 100 uA each, driven equal
*   AREF                bench amplitude reference, 0.400 V above VSS
*   EN RST_N            1.2 V logic inputs (from the bench's 50 ohm sources with 1 ns edges); each
*                       enters through a kit input cell (sg13g2_buf_1 on VDDD) and a bridge
*   CLK                 logic clock, a digital node: it stays inside the logic's event domain, so
*                       that the analog solver is not stopped at every clock edge (an analog CLK
*                       with 1 ns edges made five times the time points, design notes)
*   OUT_I OUT_Q VCMO    outputs, 400 mV peak about VCMO
*   READY FAULT         1.2 V logic outputs
* The logic jq_ctrl (rtl/jq_ctrl.sv) runs under d_cosim in Icarus Verilog. Its inputs are read
* through bridges at the 1.2 V thresholds; its outputs leave through bridges into kit 1.2 V
* buffer cells (sg13g2_buf_1, powered from VDDD), the real output stage of the logic, and reach
* the analog only through jq_ls_up inside jq_core.

.subckt jq_top VDDA VSS VDDD IBIAS ISETX1 ISETX2 AREF EN RST_N CLK OUT_I OUT_Q VCMO READY FAULT

xcore VDDA VSS VDDD IBIAS ISETX1 ISETX2 AREF osc_en_d kick_d agc_run_d amp_lo_d amp_hi_d
+ OUT_I OUT_Q VCMO VCMO vcm vcm jq_core

* --- logic ---------------------------------------------------------------------------------
* inputs to the logic: the EN and RST_N pins through kit input cells, and the comparator
* outputs after jq_ls_dn
xbi_en  en_b  EN    VDDD VSS sg13g2_buf_1
xbi_rst rst_b RST_N VDDD VSS sg13g2_buf_1
a_in [rst_b en_b amp_lo_d amp_hi_d] [rst_l en_l lo_l hi_l] jq_in_bridge
.model jq_in_bridge adc_bridge in_low=0.45 in_high=0.65 rise_delay=0.1n fall_delay=0.1n
* the logic: ports in the order of the module (inputs, then outputs)
* the logic: ports in the order of the module (inputs, then outputs). Its outputs leave 20 ns
* after the clock edge: d_cosim cannot undo a step, and with its default 1 ns the solver's step
* after an output edge was sometimes cut back before the edge ('time reversal', design notes);
* 20 ns leaves that step free of any analog change.
a_ctrl [CLK rst_l en_l lo_l hi_l] [osc_l kick_l agc_l ready_l fault_l] jq_ctrl_cosim
.model jq_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jq_ctrl"] delay=20n
* outputs of the logic: the registers' outputs, then one kit buffer cell each, which makes the
* real edge. The bridge's 10 ns ramp only feeds the buffer's gate: with a 1 ns ramp ngspice 45
* stopped with 'timestep too small' at the first output edge of the whole circuit (design notes).
* 2 kohm stands for the register's output resistance (a kit flip-flop's Q at 1.2 V): with the
* bridge's ideal source straight on the buffers' gates, runs still stopped there now and then
* when OSC_EN and KICK switched together (design notes).
a_out [osc_l kick_l agc_l ready_l fault_l] [osc_r kick_r agc_r ready_r fault_r] jq_out_bridge
.model jq_out_bridge dac_bridge out_low=0 out_high={vddd} t_rise=10n t_fall=10n
r_osc   osc_r   osc_q   2k
r_kick  kick_r  kick_q  2k
r_agc   agc_r   agc_q   2k
r_ready ready_r ready_q 2k
r_fault fault_r fault_q 2k
xbo_osc   osc_en_d  osc_q   VDDD VSS sg13g2_buf_1
xbo_kick  kick_d    kick_q  VDDD VSS sg13g2_buf_1
xbo_agc   agc_run_d agc_q   VDDD VSS sg13g2_buf_1
xbo_ready READY     ready_q VDDD VSS sg13g2_buf_1
xbo_fault FAULT     fault_q VDDD VSS sg13g2_buf_1
* wire load: the logic's nets to the shifters, and the 1.2 V supply's routing
cw_osc  osc_en_d  VSS 10f
cw_kick kick_d    VSS 10f
cw_agc  agc_run_d VSS 10f
cw_lo   amp_lo_d  VSS 10f
cw_hi   amp_hi_d  VSS 10f
.ends jq_top
