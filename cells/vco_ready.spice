* vco_ready in the whole circuit: the RTL runs in Verilator through d_cosim, between kit buffers
.subckt vco_ready VDD VSS CKOUT EN BIAS_OK READY

* INPUT STAGES
xick CKOUT VSS VSS VDD VDD ck_b sky130_fd_sc_hd__clkbuf_1
xien EN VSS VSS VDD VDD en_b sky130_fd_sc_hd__buf_1
xiok BIAS_OK VSS VSS VDD VDD ok_b sky130_fd_sc_hd__buf_1

* LOGIC
* in_low equals in_high: with a gap between them the bridge passes through the unknown
* state, which a four-state simulator takes as a second rising edge of the clock
aadc [ck_b en_b ok_b] [ck_d en_d ok_d] vco_ready_adc
.model vco_ready_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [ck_d en_d ok_d] [ready_d] null vco_ready_rtl
* delay: d_cosim holds each output change 1 ns by default, longer than a CKOUT period at
* 925 MHz. The RTL has no delay of its own; the kit buffers carry the input and output delays.
.model vco_ready_rtl d_cosim simulation="$ROOT/build/logic/vco_ready_cosim.so" delay=1p
adac [ready_d] [ready_a] vco_ready_dac
.model vco_ready_dac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f

* OUTPUT STAGE
xobuf ready_a VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
.ends vco_ready
