* Weapex channel: amplifier, detectors, level detector, bias, test path and sequencer

.subckt weapex VDD VSS IN INREF IBIAS THR CLR TEST RST_N CLK VTST AOUT PEAK TROUGH LVL TOUT READY VCM

* bias
Xbias VDD VSS IBIAS VBN VBP VCN VCP VCM VCLP VCLT VRP VRN IPR IPRP VIS RST_N bias

* amplifier
Xlna VDD VSS IN INREF CTB ARST AOUT VCM VBN VBP VCN VCP IPR IPRP VIS lna

* detectors and level detector
Xpeak VDD VSS AOUT PEAK PEAK CLRD VCLP VBN VBP VCN VCP VRP peak_det
Xtrough VDD VSS AOUT TROUGH TROUGH CLRD VCLT VBN VBP VCN VCP VRN trough_det
* The adaptive mode waits for its DAC and logic, so the level detector runs fixed: VT on
* THR, VD on VCM, ADAPT and CLK low and ABOVE left open.
Xlevel VDD VSS AOUT THR THR VCM VSS VSS LVL ABOVE VBN VBP level_det

* test path
Xmux VDD VSS TSTEP SELP SELT VTST CTB PEAK TROUGH TOUT test_mux
Cbus TOUT VSS 100f ; on-die test bus to the accelerator

* estimated wire loads
Cwaout AOUT VSS 15f
Cwctb CTB VSS 5f
Cwlvl LVL VSS 5f

* sequencer, co-simulated
* The bridges stand for the standard-cell edge of the logic. Each block takes its controls
* through its own inverters, so no bridge drives a device gate.
Aadc [CLK RST_N TEST CLR] [clk_d rst_n_d test_d clr_d] adc_logic
Aseq [clk_d rst_n_d test_d clr_d] [arst_d clrd_d tstep_d selp_d selt_d ready_d] seq_logic
Adac [arst_d clrd_d tstep_d selp_d selt_d ready_d] [ARST CLRD TSTEP SELP SELT READY] dac_logic
.model adc_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
.model dac_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n
Cwctl1 ARST VSS 5f
Cwctl2 CLRD VSS 10f
Cwctl3 TSTEP VSS 5f
Cwctl4 SELP VSS 5f
Cwctl5 SELT VSS 5f

.ends weapex
