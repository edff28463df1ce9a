* noise: dark input-referred noise in high gain, a .noise estimate (doc/benches.md)
.param trim=3
Vrst_drv  rst_drv  0 0
Vlowg_drv lowg_drv 0 0
Vsh_drv   sh_drv   0 {vdd}
Vtest_drv test_drv 0 {vdd}
Ipd_src   pd_src   0 DC 0 AC 0
* the ADC held connected (no conversion in this bench): its 2 pF array through the sampling switch loads OUT
Vadcs_drv adcs_drv 0 {vdd}
Vadce_drv adce_drv 0 0
.include fixture.sp
* AC 1 on VTEST for the charge gain
.param vtest_ac=1
Xchan vdd 0 ibias trim0 trim1 trim2 vref vtest pd rst lowg sh test out channel
.include ../circuits/channel.sp
.include ../circuits/core.sp
Lhold pd xchan.ctia 1G
XCref cref 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Vcref cref 0 DC 0 AC 1
* the circuit's temperature, read for kT (a bench probe, not part of the channel)
Btemp tprobe 0 V=temper
Rtemp tprobe 0 1
.control
set num_threads=1
* scalars kept in the const plot, made there before the first analysis
let tkelvin = 0
let gain_vv = 0
let c_test = 0
let gain_vq = 0
let v_out = 0
let v_hold = 0
op
let const.tkelvin = v(tprobe) + 273.15
ac lin 1 1k 1k
let const.gain_vv = mag(v(out)/v(vtest))
let const.c_test = mag(i(vcref))/(2*pi*1k)
noise v(out) vtest_src dec 20 1k 1G 1
* the output noise density against frequency, for the datasheet's curve
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let const.v_out = onoise_total
* every device's integrated contribution at OUT: the post-script takes the buffer's own noise from it
set filetype=ascii
write noise_breakdown.raw
* the hold node in track (what the S/H holds): CTIA, S/H switches and bias, before the buffer
noise v(xchan.hold) vtest_src dec 20 1k 1G 1
setplot noise4
let const.v_hold = onoise_total
write noise_hold_breakdown.raw
* the charge gain at the detector: the photodiode's own current source, AC 1 A at 1 kHz (charge 1/(2 pi 1k) C)
alter @vtest_src[acmag]=0
alter @ipd_src[acmag]=1
ac lin 1 1k 1k
let const.gain_vq = mag(v(out))*2*pi*1k
setplot const
let kt = 1.380649e-23*tkelvin
let hold_ktc_v2 = 2*kt/(5*c_test)
* the charge gain per electron at PD; the test unit's charge per volt as the whole channel sees it (the extracted
* unit with its couplings to SUM, or the schematic unit): c_test_eff = gain_vv / gain_vq
let uv_per_e = 1e6*1.602176634e-19*gain_vq
let c_test_eff_ff = 1e15*gain_vv/gain_vq
let c_test_ff = 1e15*c_test
let uv_per_e_unit = 1e6*1.602176634e-19*gain_vv/c_test
let v_out_uv = 1e6*v_out
let v_hold_uv = 1e6*v_hold
let hold_ktc_uv = 1e6*sqrt(hold_ktc_v2)
print tkelvin gain_vv uv_per_e uv_per_e_unit c_test_ff c_test_eff_ff v_out_uv v_hold_uv hold_ktc_uv
.endc
