* whole-channel harness: supplies, electrode and accelerator side, around one weapex
* The deck defines in_src, rst_src, test_src, clr_src and adapt_src, and the parameter thr_offset.

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 100n

* electrodes
Rin in_src in 10k
Vref ref_src 0 0.9
Rref ref_src inref 10k

* threshold DAC, set against VCM
Ethr thr_dac 0 vcm 0 1
Vthr thr_set thr_dac {thr_offset}
Rthr thr_set thr 10k

* test reference and logic inputs
Vtst tst_src 0 50m
Rtst tst_src vtst 1k
Vclk clk_src 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
Rclk clk_src clk 1k
Rrst rst_src rst_n 1k
Rtest test_src test 1k
Rclr clr_src clr 1k
Radapt adapt_src adapt 1k

* accelerator loads
Cpeak peak 0 100f
Ctrough trough 0 100f
Clvl lvl 0 20f
Cready ready 0 10f

* The default gmin across every junction is a leak a thousand times what the junctions have.
* A tighter abstol makes steps after logic edges fail, and Icarus cannot step back in time.
* The 10 fS shunt on every node keeps the operating point of the pA replica line from stalling.
.option gmin=1e-15 abstol=1e-14 rshunt=1e14

Xw vdd vss in inref ibias thr clr test rst_n clk adapt vtst aout peak trough lvl tout ready vcm weapex
