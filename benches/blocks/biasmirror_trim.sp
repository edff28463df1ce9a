biasmirror_trim: trim codes 0..7 of IB_OTA, the fixed IB_BUF and IB_REF, with outputs at 1.1, 0.8 and 1.5 V
.include $ROOT/circuits/biasmirror.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 1u
Vt0 t0s 0 PWL(0 0 7.500u 0 7.502u {vdd} 15.000u {vdd} 15.002u 0 22.500u 0 22.502u {vdd} 30.000u {vdd} 30.002u 0 37.500u 0 37.502u {vdd} 45.000u {vdd} 45.002u 0 52.500u 0 52.502u {vdd})
Rt0 t0s t0 200
Vt1 t1s 0 PWL(0 0 15.000u 0 15.002u {vdd} 30.000u {vdd} 30.002u 0 45.000u 0 45.002u {vdd})
Rt1 t1s t1 200
Vt2 t2s 0 PWL(0 0 30.000u 0 30.002u {vdd})
Rt2 t2s t2 200
Vota ota 0 PWL(0.000u 1.1 2.500u 1.1 2.510u 0.8 5.000u 0.8 5.010u 1.5 7.490u 1.5 7.500u 1.1 10.000u 1.1 10.010u 0.8 12.500u 0.8 12.510u 1.5 14.990u 1.5 15.000u 1.1 17.500u 1.1 17.510u 0.8 20.000u 0.8 20.010u 1.5 22.490u 1.5 22.500u 1.1 25.000u 1.1 25.010u 0.8 27.500u 0.8 27.510u 1.5 29.990u 1.5 30.000u 1.1 32.500u 1.1 32.510u 0.8 35.000u 0.8 35.010u 1.5 37.490u 1.5 37.500u 1.1 40.000u 1.1 40.010u 0.8 42.500u 0.8 42.510u 1.5 44.990u 1.5 45.000u 1.1 47.500u 1.1 47.510u 0.8 50.000u 0.8 50.010u 1.5 52.490u 1.5 52.500u 1.1 55.000u 1.1 55.010u 0.8 57.500u 0.8 57.510u 1.5 59.990u 1.5 60.000u 1.1)
Vbuf buf 0 PWL(0.000u 1.1 2.500u 1.1 2.510u 0.8 5.000u 0.8 5.010u 1.5 7.490u 1.5 7.500u 1.1 10.000u 1.1 10.010u 0.8 12.500u 0.8 12.510u 1.5 14.990u 1.5 15.000u 1.1 17.500u 1.1 17.510u 0.8 20.000u 0.8 20.010u 1.5 22.490u 1.5 22.500u 1.1 25.000u 1.1 25.010u 0.8 27.500u 0.8 27.510u 1.5 29.990u 1.5 30.000u 1.1 32.500u 1.1 32.510u 0.8 35.000u 0.8 35.010u 1.5 37.490u 1.5 37.500u 1.1 40.000u 1.1 40.010u 0.8 42.500u 0.8 42.510u 1.5 44.990u 1.5 45.000u 1.1 47.500u 1.1 47.510u 0.8 50.000u 0.8 50.010u 1.5 52.490u 1.5 52.500u 1.1 55.000u 1.1 55.010u 0.8 57.500u 0.8 57.510u 1.5 59.990u 1.5 60.000u 1.1)
Vref ref 0 1.1
X1 vdd vss ibias t0 t1 t2 ota buf ref biasmirror
.option method=gear
.control
set num_threads=1
save i(vota) i(vbuf) i(vref) i(vdd) i(vss) v(ibias) v(x1.nc)
tran 5n 60u 0 20n
meas tran ir_0 find i(vref) at=7.400u
let ir = -ir_0*1e6
echo "ib_ref_ua_0 = $&ir"
meas tran ir_1 find i(vref) at=14.900u
let ir = -ir_1*1e6
echo "ib_ref_ua_1 = $&ir"
meas tran ir_2 find i(vref) at=22.400u
let ir = -ir_2*1e6
echo "ib_ref_ua_2 = $&ir"
meas tran ir_3 find i(vref) at=29.900u
let ir = -ir_3*1e6
echo "ib_ref_ua_3 = $&ir"
meas tran ir_4 find i(vref) at=37.400u
let ir = -ir_4*1e6
echo "ib_ref_ua_4 = $&ir"
meas tran ir_5 find i(vref) at=44.900u
let ir = -ir_5*1e6
echo "ib_ref_ua_5 = $&ir"
meas tran ir_6 find i(vref) at=52.400u
let ir = -ir_6*1e6
echo "ib_ref_ua_6 = $&ir"
meas tran ir_7 find i(vref) at=59.900u
let ir = -ir_7*1e6
echo "ib_ref_ua_7 = $&ir"
meas tran io11_0 find i(vota) at=2.400u
meas tran ib11_0 find i(vbuf) at=2.400u
meas tran io08_0 find i(vota) at=4.900u
meas tran ib08_0 find i(vbuf) at=4.900u
meas tran io15_0 find i(vota) at=7.400u
meas tran ib15_0 find i(vbuf) at=7.400u
meas tran io11_1 find i(vota) at=9.900u
meas tran ib11_1 find i(vbuf) at=9.900u
meas tran io08_1 find i(vota) at=12.400u
meas tran ib08_1 find i(vbuf) at=12.400u
meas tran io15_1 find i(vota) at=14.900u
meas tran ib15_1 find i(vbuf) at=14.900u
meas tran io11_2 find i(vota) at=17.400u
meas tran ib11_2 find i(vbuf) at=17.400u
meas tran io08_2 find i(vota) at=19.900u
meas tran ib08_2 find i(vbuf) at=19.900u
meas tran io15_2 find i(vota) at=22.400u
meas tran ib15_2 find i(vbuf) at=22.400u
meas tran io11_3 find i(vota) at=24.900u
meas tran ib11_3 find i(vbuf) at=24.900u
meas tran io08_3 find i(vota) at=27.400u
meas tran ib08_3 find i(vbuf) at=27.400u
meas tran io15_3 find i(vota) at=29.900u
meas tran ib15_3 find i(vbuf) at=29.900u
meas tran io11_4 find i(vota) at=32.400u
meas tran ib11_4 find i(vbuf) at=32.400u
meas tran io08_4 find i(vota) at=34.900u
meas tran ib08_4 find i(vbuf) at=34.900u
meas tran io15_4 find i(vota) at=37.400u
meas tran ib15_4 find i(vbuf) at=37.400u
meas tran io11_5 find i(vota) at=39.900u
meas tran ib11_5 find i(vbuf) at=39.900u
meas tran io08_5 find i(vota) at=42.400u
meas tran ib08_5 find i(vbuf) at=42.400u
meas tran io15_5 find i(vota) at=44.900u
meas tran ib15_5 find i(vbuf) at=44.900u
meas tran io11_6 find i(vota) at=47.400u
meas tran ib11_6 find i(vbuf) at=47.400u
meas tran io08_6 find i(vota) at=49.900u
meas tran ib08_6 find i(vbuf) at=49.900u
meas tran io15_6 find i(vota) at=52.400u
meas tran ib15_6 find i(vbuf) at=52.400u
meas tran io11_7 find i(vota) at=54.900u
meas tran ib11_7 find i(vbuf) at=54.900u
meas tran io08_7 find i(vota) at=57.400u
meas tran ib08_7 find i(vbuf) at=57.400u
meas tran io15_7 find i(vota) at=59.900u
meas tran ib15_7 find i(vbuf) at=59.900u
meas tran iown find i(vdd) at=2.4u
meas tran vib find v(ibias) at=2.4u
meas tran vnc find v(x1.nc) at=2.4u
let errmax = 0
let holdmax = 0
let ib_ota_ua_t0 = -io11_0*1e6
let ib_ota_ua_t1 = -io11_1*1e6
let ib_ota_ua_t2 = -io11_2*1e6
let ib_ota_ua_t3 = -io11_3*1e6
let ib_ota_ua_t4 = -io11_4*1e6
let ib_ota_ua_t5 = -io11_5*1e6
let ib_ota_ua_t6 = -io11_6*1e6
let ib_ota_ua_t7 = -io11_7*1e6
let ib_ota_err_pct_t0 = 100*(ib_ota_ua_t0/(0.5*1) - 1)
let errmax = max(errmax, abs(ib_ota_err_pct_t0))
let holdmax = max(holdmax, abs(100*(io08_0/io11_0 - 1)))
let holdmax = max(holdmax, abs(100*(ib08_0/ib11_0 - 1)))
let holdmax = max(holdmax, abs(100*(io15_0/io11_0 - 1)))
let holdmax = max(holdmax, abs(100*(ib15_0/ib11_0 - 1)))
let ib_ota_err_pct_t1 = 100*(ib_ota_ua_t1/(0.5*2) - 1)
let errmax = max(errmax, abs(ib_ota_err_pct_t1))
let holdmax = max(holdmax, abs(100*(io08_1/io11_1 - 1)))
let holdmax = max(holdmax, abs(100*(ib08_1/ib11_1 - 1)))
let holdmax = max(holdmax, abs(100*(io15_1/io11_1 - 1)))
let holdmax = max(holdmax, abs(100*(ib15_1/ib11_1 - 1)))
let ib_ota_err_pct_t2 = 100*(ib_ota_ua_t2/(0.5*3) - 1)
let errmax = max(errmax, abs(ib_ota_err_pct_t2))
let holdmax = max(holdmax, abs(100*(io08_2/io11_2 - 1)))
let holdmax = max(holdmax, abs(100*(ib08_2/ib11_2 - 1)))
let holdmax = max(holdmax, abs(100*(io15_2/io11_2 - 1)))
let holdmax = max(holdmax, abs(100*(ib15_2/ib11_2 - 1)))
let ib_ota_err_pct_t3 = 100*(ib_ota_ua_t3/(0.5*4) - 1)
let errmax = max(errmax, abs(ib_ota_err_pct_t3))
let holdmax = max(holdmax, abs(100*(io08_3/io11_3 - 1)))
let holdmax = max(holdmax, abs(100*(ib08_3/ib11_3 - 1)))
let holdmax = max(holdmax, abs(100*(io15_3/io11_3 - 1)))
let holdmax = max(holdmax, abs(100*(ib15_3/ib11_3 - 1)))
let ib_ota_err_pct_t4 = 100*(ib_ota_ua_t4/(0.5*5) - 1)
let errmax = max(errmax, abs(ib_ota_err_pct_t4))
let holdmax = max(holdmax, abs(100*(io08_4/io11_4 - 1)))
let holdmax = max(holdmax, abs(100*(ib08_4/ib11_4 - 1)))
let holdmax = max(holdmax, abs(100*(io15_4/io11_4 - 1)))
let holdmax = max(holdmax, abs(100*(ib15_4/ib11_4 - 1)))
let ib_ota_err_pct_t5 = 100*(ib_ota_ua_t5/(0.5*6) - 1)
let errmax = max(errmax, abs(ib_ota_err_pct_t5))
let holdmax = max(holdmax, abs(100*(io08_5/io11_5 - 1)))
let holdmax = max(holdmax, abs(100*(ib08_5/ib11_5 - 1)))
let holdmax = max(holdmax, abs(100*(io15_5/io11_5 - 1)))
let holdmax = max(holdmax, abs(100*(ib15_5/ib11_5 - 1)))
let ib_ota_err_pct_t6 = 100*(ib_ota_ua_t6/(0.5*7) - 1)
let errmax = max(errmax, abs(ib_ota_err_pct_t6))
let holdmax = max(holdmax, abs(100*(io08_6/io11_6 - 1)))
let holdmax = max(holdmax, abs(100*(ib08_6/ib11_6 - 1)))
let holdmax = max(holdmax, abs(100*(io15_6/io11_6 - 1)))
let holdmax = max(holdmax, abs(100*(ib15_6/ib11_6 - 1)))
let ib_ota_err_pct_t7 = 100*(ib_ota_ua_t7/(0.5*8) - 1)
let errmax = max(errmax, abs(ib_ota_err_pct_t7))
let holdmax = max(holdmax, abs(100*(io08_7/io11_7 - 1)))
let holdmax = max(holdmax, abs(100*(ib08_7/ib11_7 - 1)))
let holdmax = max(holdmax, abs(100*(io15_7/io11_7 - 1)))
let holdmax = max(holdmax, abs(100*(ib15_7/ib11_7 - 1)))
let ib_buf_ua = -ib11_0*1e6
let ib_buf_err_pct = 100*(ib_buf_ua/1.0 - 1)
let errmax = max(errmax, abs(ib_buf_err_pct))
let ib_ota_ua_t7_0p8 = -io08_7*1e6
let ib_ota_ua_t7_1p5 = -io15_7*1e6
let i_own_ua = -iown*1e6
let v_ibias = vib
let v_nc = vnc
echo "ib_ota_ua_t0 = $&ib_ota_ua_t0"
echo "ib_ota_ua_t1 = $&ib_ota_ua_t1"
echo "ib_ota_ua_t2 = $&ib_ota_ua_t2"
echo "ib_ota_ua_t3 = $&ib_ota_ua_t3"
echo "ib_ota_ua_t4 = $&ib_ota_ua_t4"
echo "ib_ota_ua_t5 = $&ib_ota_ua_t5"
echo "ib_ota_ua_t6 = $&ib_ota_ua_t6"
echo "ib_ota_ua_t7 = $&ib_ota_ua_t7"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_ota_err_pct_t0 = $&ib_ota_err_pct_t0"
echo "ib_ota_err_pct_t1 = $&ib_ota_err_pct_t1"
echo "ib_ota_err_pct_t2 = $&ib_ota_err_pct_t2"
echo "ib_ota_err_pct_t3 = $&ib_ota_err_pct_t3"
echo "ib_ota_err_pct_t4 = $&ib_ota_err_pct_t4"
echo "ib_ota_err_pct_t5 = $&ib_ota_err_pct_t5"
echo "ib_ota_err_pct_t6 = $&ib_ota_err_pct_t6"
echo "ib_ota_err_pct_t7 = $&ib_ota_err_pct_t7"
echo "ib_buf_err_pct = $&ib_buf_err_pct"
echo "err_pct_max = $&errmax"
echo "hold_pct_max = $&holdmax"
echo "ib_ota_ua_t7_0p8 = $&ib_ota_ua_t7_0p8"
echo "ib_ota_ua_t7_1p5 = $&ib_ota_ua_t7_1p5"
echo "i_own_ua = $&i_own_ua"
echo "v_ibias = $&v_ibias"
echo "v_nc = $&v_nc"
.endc
.end
