* stability: OTA and buffer loop gain by Tian's method on the schematic OTA, bank and test unit (doc/benches.md)
.param trim=3
.param case=0
.param rstv={case<2 ? vdd : 0}
.param lowgv={(case==1 || case>=4) ? vdd : 0}
.param rdc={(case==3 || case>=5) ? 1G : 1}
.param idc={(case==3 || case==5) ? 0.5n : (case==6 ? 1n : 0)}
Vrst_drv  rst_drv  0 {rstv}
Vlowg_drv lowg_drv 0 {lowgv}
Vsh_drv   sh_drv   0 {vdd}
Vtest_drv test_drv 0 {vdd}
Ipd_src   pd_src   0 {idc}
* the ADC held connected (no conversion in this bench): its 2 pF array through the sampling switch loads OUT
Vadcs_drv adcs_drv 0 {vdd}
Vadce_drv adce_drv 0 0
.include fixture.sp
Lhold pd lhold 1G
Rhold lhold ctia {rdc}
* the channel's blocks, wired as in core.sp and channel.sp; the OTA, bank and test unit are the schematic's (the
* loop is broken inside the drawn core), with wire loads estimated for the drawn core
.include ../circuits/ota.sp
.include ../circuits/bank.sp
.include ../circuits/testunit.sp
Xota  vdd 0 vref pd ota_x ib_ota ib_ref ota
Xbank vdd 0 pd ctia rst lowg bank
Xtest vdd 0 pd vtest test testunit
cw_sum pd   0 25f
cw_out ctia 0 15f
cw_fb  pd   ctia 0.1f
Xsh   vdd 0 ctia hold sh sh
Xbuf  vdd 0 hold out ib_buf buffer
Xbias vdd 0 ibias trim0 trim1 trim2 ib_ota ib_buf ib_ref biasmirror
cw_ctia ctia   0 10f
cw_hold hold   0 5f
cw_ibo  ib_ota 0 10f
cw_ibb  ib_buf 0 10f
cw_ibr  ib_ref 0 10f
* the buffer's loop: its amplifier, its own bias mirror (its OTA leg sinks from VDD) and ADC load
Ibiasl vdd ibiasl_src 1u
Rbiasl ibiasl_src ibiasl 1k
Cbiasl ibiasl 0 2p
Xbiasl vdd 0 ibiasl trim0 trim1 trim2 vdd ib_bufl vdd biasmirror
Xbufl vdd 0 hold outl bufl_x ib_bufl buffer_amp
cw_ibl  ib_bufl 0 10f
Cadcl outl 0 2p
* probes: OTA loop (y = ctia, x = ota_x) and buffer loop (y = outl, x = bufl_x)
Vpo ctia ota_x DC 0 AC 0
Ipo 0 ota_x DC 0 AC 0
Vpb outl bufl_x DC 0 AC 0
Ipb 0 bufl_x DC 0 AC 0
.control
set num_threads=1
let pm_ota = vector(7)
let pm_buf = vector(7)
foreach c 0 1 2 3 4 5 6
  alterparam case=$c
  reset
  * OTA loop
  alter @vpo[acmag]=1
  ac dec 20 1k 1G
  set pv = $curplot
  alter @vpo[acmag]=0
  alter @ipo[acmag]=1
  ac dec 20 1k 1G
  let t = 1/({$pv}.v(ctia) - i(vpo)) - 1
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ota_fu when tdb=0
  meas ac ota_ph find tph when tdb=0
  let const.pm_ota[$c] = 180 + ota_ph
  alter @ipo[acmag]=0
  * buffer loop
  alter @vpb[acmag]=1
  ac dec 20 1k 1G
  set pv = $curplot
  alter @vpb[acmag]=0
  alter @ipb[acmag]=1
  ac dec 20 1k 1G
  let t = 1/({$pv}.v(outl) - i(vpb)) - 1
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac buf_fu when tdb=0
  meas ac buf_ph find tph when tdb=0
  let const.pm_buf[$c] = 180 + buf_ph
  alter @ipb[acmag]=0
end
setplot const
let pm_reset_deg = minimum(pm_ota[0,1])
let pm_high_deg = minimum(pm_ota[2,3])
let pm_low_deg = minimum(pm_ota[4,6])
let pm_buffer_deg = minimum(pm_buf)
print pm_ota pm_buf
print pm_reset_deg pm_high_deg pm_low_deg pm_buffer_deg
.endc
