* Weapex channel: amplifier, detectors, level detector, threshold DAC, bias, test path and logic

.subckt weapex VDD VSS IN INREF IBIAS THR CLR TEST RST_N CLK ADAPT VTST AOUT PEAK TROUGH LVL TOUT READY VCM

* bias
Xbias VDD VSS IBIAS VBN VBP VCN VCP VCM VCLP VCLT VRP VRN IPR IPRP VIS RST_N bias

* amplifier
Xlna VDD VSS IN INREF CTB ARST AOUT VCM VBN VBP VCN VCP IPR IPRP VIS lna

* detectors and level detector
Xpeak VDD VSS AOUT PEAK PEAK CLRD VCLP VBN VBP VCN VCP VRP peak_det
Xtrough VDD VSS AOUT TROUGH TROUGH CLRD VCLT VBN VBP VCN VCP VRN trough_det
Xlevel VDD VSS AOUT THR VT VD TRACK COMPCLK LVL ABOVE VBN VBP level_det

* threshold DAC
Xdac VDD VSS VCM VBP VBN TRACK D7 D6 D5 D4 D3 D2 D1 D0 D7N D6N D5N D4N D3N D2N D1N D0N
+ T7 T6 T5 T4 T3 T2 T1 T0 T7N T6N T5N T4N T3N T2N T1N T0N VD VT adapt_dac

* test path
Xmux VDD VSS TSTEP SELP SELT VTST CTB PEAK TROUGH TOUT test_mux
Cbus TOUT VSS 100f ; on-die test bus to the accelerator

* estimated wire loads
Cwaout AOUT VSS 15f
Cwctb CTB VSS 5f
Cwlvl LVL VSS 5f

* logic, co-simulated
* The bridges stand for the standard-cell edge of the logic. Each block takes its controls
* through its own inverters, so no bridge drives a device gate, except the DAC's code lines,
* which the logic's output cells give in both polarities (Ainv*). They stay complementary at the
* operating point, before the co-simulated logic has set any output, so no switch tree of the
* DAC floats. COMPCLK is CLK gated by the logic while tracking.
* Vector ports reach ngspice in declaration order, most significant bit first.
Aadc [CLK RST_N TEST CLR ADAPT ABOVE] [clk_d rst_n_d test_d clr_d adapt_d above_d] adc_logic
Aseq [clk_d rst_n_d test_d clr_d adapt_d above_d]
+ [arst_d clrd_d tstep_d selp_d selt_d ready_d track_d
+  d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d compclk_d] seq_logic
Ainvd7 d7_d d7n_d output_inverter
Ainvd6 d6_d d6n_d output_inverter
Ainvd5 d5_d d5n_d output_inverter
Ainvd4 d4_d d4n_d output_inverter
Ainvd3 d3_d d3n_d output_inverter
Ainvd2 d2_d d2n_d output_inverter
Ainvd1 d1_d d1n_d output_inverter
Ainvd0 d0_d d0n_d output_inverter
Ainvt7 t7_d t7n_d output_inverter
Ainvt6 t6_d t6n_d output_inverter
Ainvt5 t5_d t5n_d output_inverter
Ainvt4 t4_d t4n_d output_inverter
Ainvt3 t3_d t3n_d output_inverter
Ainvt2 t2_d t2n_d output_inverter
Ainvt1 t1_d t1n_d output_inverter
Ainvt0 t0_d t0n_d output_inverter
Adac [arst_d clrd_d tstep_d selp_d selt_d ready_d track_d
+  d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+  d7n_d d6n_d d5n_d d4n_d d3n_d d2n_d d1n_d d0n_d t7n_d t6n_d t5n_d t4n_d t3n_d t2n_d t1n_d t0n_d compclk_d]
+ [ARST CLRD TSTEP SELP SELT READY TRACK D7 D6 D5 D4 D3 D2 D1 D0 T7 T6 T5 T4 T3 T2 T1 T0
+  D7N D6N D5N D4N D3N D2N D1N D0N T7N T6N T5N T4N T3N T2N T1N T0N COMPCLK] dac_logic
.model output_inverter d_inverter rise_delay=1n fall_delay=1n
.model adc_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/weapex_logic.vvp"]
.model dac_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n
Cwctl1 ARST VSS 5f
Cwctl2 CLRD VSS 10f
Cwctl3 TSTEP VSS 5f
Cwctl4 SELP VSS 5f
Cwctl5 SELT VSS 5f
Cwctl6 TRACK VSS 10f
Cwctl7 COMPCLK VSS 5f
Cwabove ABOVE VSS 5f

.ends weapex
