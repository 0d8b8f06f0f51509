* test-pulse controls, shared by the transistor and model runs
* ARST to 120 us, CLRD to 140 us, TSTEP at 240 us, PEAK - TROUGH read at 440 us
varst arst_src 0 pwl(0 {vdd} 120u {vdd} 120.01u 0)
rarst arst_src ARST 1k
vclrd clrd_src 0 pwl(0 {vdd} 140u {vdd} 140.01u 0)
rclrd clrd_src CLRD 1k
vtstep tstep_src 0 pwl(0 0 240u 0 240.01u {vdd})
rtstep tstep_src TSTEP 1k
vselp SELP 0 {vdd}
vselt SELT 0 0
