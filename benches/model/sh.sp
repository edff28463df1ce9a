* model sh: the S/H's pedestal against level and the buffer's gain, offset and settling, for the real-number model
.param trim=3
* The CTIA output is stood in for by a source through 10 kOhm with 1 pF (the bank's bottom plates and wires) on
* the S/H input. Seven levels, 0.3 to 1.5 V: the first from the start, each next one (10 ns edge) 3 us after
* the last, from 4 us on; SH falls 2.0 us after each step (2 ns edge through 200 Ohm) and rises 0.8 us later. The hold node
* carries the buffer (bias from the bias mirror at the trim code) and the buffer the ADC's 2 pF.
Vdd   vdd 0 {vdd}
Ibias vdd ibias_src 1u
Rbias ibias_src ibias 1k
Cbias ibias 0 2p
Vt0   t0 0 {vdd*(trim-2*floor(trim/2))}
Vt1   t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt2   t2 0 {vdd*floor(trim/4)}
Vin   src 0 PWL(0 0.3 4e-06 0.3 4.01e-06 0.5 7e-06 0.5 7.01e-06 0.7 1e-05 0.7 1.001e-05 0.9 1.3e-05 0.9 1.301e-05 1.1 1.6e-05 1.1 1.601e-05 1.3 1.9e-05 1.3 1.901e-05 1.5)
Rin   src ctia 10k
Cin   ctia 0 1p
Vsh_drv sh_drv 0 PWL(0 {vdd} 3e-06 {vdd} 3.002e-06 0 3.8e-06 0 3.802e-06 {vdd} 6e-06 {vdd} 6.002e-06 0 6.8e-06 0 6.802e-06 {vdd} 9e-06 {vdd} 9.002e-06 0 9.8e-06 0 9.802e-06 {vdd} 1.2e-05 {vdd} 1.2002e-05 0 1.28e-05 0 1.2802e-05 {vdd} 1.5e-05 {vdd} 1.5002e-05 0 1.58e-05 0 1.5802e-05 {vdd} 1.8e-05 {vdd} 1.8002e-05 0 1.88e-05 0 1.8802e-05 {vdd} 2.1e-05 {vdd} 2.1002e-05 0 2.18e-05 0 2.1802e-05 {vdd})
Rsh   sh_drv sh 200
Xsh   vdd 0 ctia hold sh sh
Xbuf  vdd 0 hold out ib_buf buffer
Xbias vdd 0 ibias t0 t1 t2 ib_ota ib_buf ib_ref biasmirror
Rota  ib_ota vdd 1k
XMref ib_ref ib_ref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ IB_REF's load: a copy of the OTA's fold-reference diode (XM30)
cw_hold hold 0 5f
cw_ibb  ib_buf 0 10f
cw_ibr  ib_ref 0 10f
Cadc  out 0 2p
.option reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ctia) v(hold) v(out) v(sh)
tran 2n 2.2e-05
wrdata sh.txt v(ctia) v(hold) v(out) v(sh)
.endc
