* channel: the whole Houlux channel: core, S/H, buffer and bias mirror
.subckt channel VDD VSS IBIAS TRIM0 TRIM1 TRIM2 VREF VTEST PD RST LOWG SH TEST OUT
Xcore VDD VSS VREF PD VTEST RST LOWG TEST IB_OTA IB_REF CTIA core
Xsh   VDD VSS CTIA HOLD SH sh
Xbuf  VDD VSS HOLD OUT IB_BUF buffer
Xbias VDD VSS IBIAS TRIM0 TRIM1 TRIM2 IB_OTA IB_BUF IB_REF biasmirror
cw_ctia CTIA   VSS 10f $ OTA output to the S/H input: ~100 um
cw_hold HOLD   VSS 5f  $ hold node to the buffer input: ~50 um, kept short (it is the held charge)
cw_ibo  IB_OTA VSS 10f $ bias line to the OTA: ~100 um
cw_ibb  IB_BUF VSS 10f $ bias line to the buffer: ~100 um
cw_ibr  IB_REF VSS 10f $ fold-reference line to the OTA: ~100 um
.ends channel
