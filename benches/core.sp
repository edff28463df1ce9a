* core: the drawn core alone, ratio frames at its output with the S/H as its load
.include stim/ratio.sp
Vdd   vdd 0 {vdd}
* the OTA's bias: IB_OTA at TRIM 3 (2 uA) sunk from the OTA's diode, as the bias mirror's cascoded output does
Iib   ib 0 2u
Cib   ib 0 10f
* the OTA's fold reference IB_REF (2 uA, untrimmed), sunk from its diode as the bias mirror's cascoded output does
Iibr  ibr 0 2u
Cibr  ibr 0 10f
* VREF and VTEST through 1 kOhm with a 10 nF decoupler at the pin
Vref_src vref_src 0 0.40
Rref  vref_src vref 1k
Cref  vref 0 10n
Vtest_src vtest_src 0 0.40
Rvt   vtest_src vtest 1k
Cvt   vtest 0 10n
* logic pins through 200 Ohm (the stimulus' 2 ns edges)
Rrst  rst_drv rst 200
Rlowg lowg_drv lowg 200
Rsh   sh_drv sh 200
Rtest test_drv test 200
* the photodiode: 2 pF on PD and its current out of PD
Cpd   pd 0 2p
Vpd_meter pd pd_src 0
Xcore vdd 0 vref pd vtest rst lowg test ib ibr ctia core
* its next stage: the S/H (its hold node loaded by the buffer's input, ~5 fF of wire)
Xsh   vdd 0 ctia hold sh sh
Chold hold 0 5f
.include ../circuits/core.sp
.include ../circuits/sh.sp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ctia) v(rst) v(sh) v(lowg) v(test) i(vpd_meter)
tran 2n $&tstop
wrdata core.txt v(ctia) v(rst) v(sh) v(lowg) v(test) i(vpd_meter)
.endc
