buffer_noise: buffer output noise in unity gain into 2 pF, with each device's share
.include $ROOT/circuits/buffer.sp
Vdd vdd 0 {vdd}
* one fixture per level: IN on a DC source (the hold kT/C is not counted), IB sunk at 1 uA as the bias mirror
* does, the ADC's 2 pF on OUT; each level's integrated noise goes to its own raw file for the breakdown
.subckt nfix vdd in out
Iib ib 0 DC 1u
Cadc out 0 2p
XB vdd 0 in out ib buffer
.ends nfix
Vn0p40 in0p40 0 DC 0.40 AC 1
XN0p40 vdd in0p40 o0p40 nfix
Vn0p90 in0p90 0 DC 0.90 AC 1
XN0p90 vdd in0p90 o0p90 nfix
Vn1p40 in1p40 0 DC 1.40 AC 1
XN1p40 vdd in1p40 o1p40 nfix
.nodeset v(o0p40)=0.40 v(o0p90)=0.90 v(o1p40)=1.40
.control
set num_threads=1
set filetype=ascii
op
foreach lv 0p40 0p90 1p40
  noise v(o$lv) vn$lv dec 20 1k 1g 1
  let nuv = onoise_total*1e6
  echo "noise_uv_$lv = $&nuv"
  set raw = "buffer_noise_$lv"
  write $raw
  destroy all
end
.endc
.end
