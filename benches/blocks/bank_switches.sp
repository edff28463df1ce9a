* bank_switches: conductance of the bank's switches against level, and the off leakage into SUM
Vdd  vdd  0 {vdd}
Vhi  hi   0 {vdd}
Vlvl lvl  0 0.4
Vref ref  0 0.4
Xa vdd 0 lvl outa hi 0 bank
Voa outa lvl 1m
Xb vdd 0 lvl lvl 0 hi bank
Vyb xb.y lvl 1m
Xc vdd 0 ref lvl 0 0 bank
Vyc xc.y lvl 1m
Xd vdd 0 sumd lvl 0 0 bank
Vsd sumd ref 0
Xe vdd 0 sume lvl 0 hi bank
Vse sume ref 0
.include $ROOT/circuits/bank.sp
.control
set num_threads=1
dc vlvl 0.2 1.5 0.01
let r_reset = 1m/abs(i(voa))/1k
let r_range = 1m/abs(i(vyb))/1k
let r_refresh = 1m/abs(i(vyc))/1k
let leak_high = i(vsd)*1e12
let leak_low = i(vse)*1e12
meas dc ron_reset_kohm_0p40 find r_reset at=0.4
meas dc ron_reset_kohm_max max r_reset from=0.2 to=0.7
meas dc ron_range_kohm_0p40 find r_range at=0.4
meas dc ron_range_kohm_max max r_range from=0.2 to=0.7
meas dc ron_refresh_kohm_max max r_refresh from=0.3 to=1.5
meas dc leak_sum_high_pa find leak_high at=1.4
meas dc leak_sum_low_pa find leak_low at=1.4
.endc
