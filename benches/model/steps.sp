* model steps: the channel's loop levels and time constants, and one MIM unit, for the real-number model
.param trim=3
* 0-3 us reset; RST falls at 3 us (high gain); TEST falls at 6 us (0.4 V injection); RST rises at 12 us;
* LOWG rises at 13 us and TEST at 13.1 us (mid-reset); RST falls at 15 us (low gain); TEST falls at 18 us;
* RST rises at 22 us; RST falls at 24 us (low gain, no charge); LOWG falls at 26 us and rises at 28 us with the
* gate open (the range switches' charge into SUM); RST rises at 30 us. The swing step: LOWG falls at 31 us (high
* gain); RST falls at 32 us, 0.3 pC leaves SUM (0.5 uA for 0.6 us, three times the high-gain range) and the CTIA
* stops at the top of its swing (read at 34.9 us); RST rises at 35 us, falls at 36.5 us, 0.3 pC enters SUM and the
* CTIA stops at the bottom (read at 39.4 us); RST rises at 39.5 us. SH stays high (tracking): the CTIA carries the
* S/H's load as in the frames' slopes, and OUT is the buffer's output at the CTIA's level.
* Time steps of at most 5 ns (the fits of tau_l, ~27 ns, need them; 2 ns moved no time constant by more than 0.2%
* and the start levels by less than their own scatter between step caps, ~60 uV: doc/model.md).
Vrst_drv  rst_drv  0 PWL(0 {vdd} 3u {vdd} 3.002u 0 12u 0 12.002u {vdd} 15u {vdd} 15.002u 0 22u 0 22.002u {vdd} 24u {vdd} 24.002u 0 30u 0 30.002u {vdd} 32u {vdd} 32.002u 0 35u 0 35.002u {vdd} 36.5u {vdd} 36.502u 0 39.5u 0 39.502u {vdd})
Vlowg_drv lowg_drv 0 PWL(0 0 13u 0 13.002u {vdd} 26u {vdd} 26.002u 0 28u 0 28.002u {vdd} 31u {vdd} 31.002u 0)
Vsh_drv   sh_drv   0 {vdd}
Vtest_drv test_drv 0 PWL(0 {vdd} 6u {vdd} 6.002u 0 13.1u 0 13.102u {vdd} 18u {vdd} 18.002u 0)
Ipd_src   pd_src   0 PWL(0 0 32.5u 0 32.51u 0.5u 33.09u 0.5u 33.1u 0 37u 0 37.01u -0.5u 37.59u -0.5u 37.6u 0)
.include ../fixture.sp
Xchan vdd 0 ibias trim0 trim1 trim2 vref vtest pd rst lowg sh test out channel
.include ../../circuits/channel.sp
.include ../../circuits/core.sp
* reference unit: C_unit = charge / 1 V
XCref cref 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Vcref cref 0 PWL(0 0 1u 1)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(xchan.ctia) v(out) v(rst) v(lowg) v(test) v(vref) i(vcref)
tran 2n 40u 0 5n
meas tran cunit_q integ i(vcref) from=0 to=1u
let cunit = -cunit_q
print cunit
wrdata steps.txt v(xchan.ctia) v(out) v(rst) v(lowg) v(test) v(vref)
.endc
