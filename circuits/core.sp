* core: OTA, capacitor bank and test unit, the part of the channel that is drawn (layout/core.py)
.subckt core VDD VSS VREF PD VTEST RST LOWG TEST IB IB_REF OUT
Xota  VDD VSS VREF PD OUT IB IB_REF ota
Xbank VDD VSS PD OUT RST LOWG bank
Xtest VDD VSS PD VTEST TEST testunit
.ends core
