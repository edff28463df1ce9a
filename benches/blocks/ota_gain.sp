ota_gain: OTA DC open-loop gain against output level (review item R10) and input capacitance
.include $ROOT/circuits/ota.sp
.subckt gfix vdd inp acin out params: lvl=0.4
Iib ib 0 DC 2u
Iibr ibr 0 DC 2u
Bsv fb 0 V = V(out) - {lvl} + V(inp)
Lsv fb inn 1G
Csv inn acin 1
Csum inn 0 2.1p
XCh out 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m=5
Cout out 0 0.5p
Vin inn innp DC 0
Xota vdd 0 inp innp out ib ibr ota
.ends gfix
Vdd vdd 0 {vdd}
* VREF pin through 1 kOhm with its 10 nF decoupler.
Vref vrefp 0 DC 0.40
Rref vrefp inp 1k
Cref inp 0 10n
Vac acin 0 DC 0 AC 1
X030 vdd inp acin o030 gfix lvl=0.30
X040 vdd inp acin o040 gfix lvl=0.40
X060 vdd inp acin o060 gfix lvl=0.60
X080 vdd inp acin o080 gfix lvl=0.80
X100 vdd inp acin o100 gfix lvl=1.00
X115 vdd inp acin o115 gfix lvl=1.15
X120 vdd inp acin o120 gfix lvl=1.20
X130 vdd inp acin o130 gfix lvl=1.30
X140 vdd inp acin o140 gfix lvl=1.40
X145 vdd inp acin o145 gfix lvl=1.45
X150 vdd inp acin o150 gfix lvl=1.50
.save o030 o040 o060 o080 o100 o115 o120 o130 o140 o145 o150 acin x040.inn x080.inn x120.inn i(v.x040.vin) i(v.x080.vin) i(v.x120.vin)
.control
set num_threads=1
* The servo points come from the DC solution that the AC analysis linearises around; OUT is printed from it
* so that a point that missed its level shows (each must read its LVL plus the offset).
op
foreach n 030 040 060 080 100 115 120 130 140 145 150
  let vo = v(o$n)
  echo "vout_dc_$n = $&vo"
end
* input capacitance at 100 kHz: current into the INN pin over the INN voltage
ac lin 1 100k 100k
let cin = imag(i(v.x040.vin)/v(x040.inn))/(2*pi*100k)*1e12
echo "cin_pf_040 = $&cin"
let cin = imag(i(v.x080.vin)/v(x080.inn))/(2*pi*100k)*1e12
echo "cin_pf_080 = $&cin"
let cin = imag(i(v.x120.vin)/v(x120.inn))/(2*pi*100k)*1e12
echo "cin_pf_120 = $&cin"
* open-loop gain at 1 Hz around each point (the OTA's dominant pole is below 100 Hz)
ac lin 1 1 1
foreach n 030 040 060 080 100 115 120 130 140 145 150
  let g$n = vdb(o$n)
end
let gmin = min(g040, g060)
let gmin = min(gmin, g080)
let gmin = min(gmin, g100)
let gmin = min(gmin, g115)
let gmin = min(gmin, g120)
echo "gain_db_0p30 = $&g030"
echo "gain_db_0p40 = $&g040"
echo "gain_db_0p60 = $&g060"
echo "gain_db_0p80 = $&g080"
echo "gain_db_1p00 = $&g100"
echo "gain_db_1p15 = $&g115"
echo "gain_db_1p20 = $&g120"
echo "gain_db_1p30 = $&g130"
echo "gain_db_1p40 = $&g140"
echo "gain_db_1p45 = $&g145"
echo "gain_db_1p50 = $&g150"
echo "gain_db_min_0p4_1p2 = $&gmin"
echo "gain_db_at_1p15 = $&g115"
echo "gain_db_at_1p45 = $&g145"
.endc
.end
