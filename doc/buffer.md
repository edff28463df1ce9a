# Buffer: design note

`circuits/buffer.sp` (`buffer_amp`, the open-loop amplifier, and `buffer`, it in unity feedback), ports
`VDD VSS IN OUT IB`. Block benches: `benches/blocks/buffer_gain.sp` and `buffer_step.sp`, results in
`benches/blocks/buffer.md` and, at the crossings, in doc/crossings.md.

buffer_amp is the open-loop amplifier: body-tied PMOS and NMOS input pairs in weak inversion, a folded
cascode summing stage with an NMOS cascode-mirror load, a class-A NMOS common-source output with a PMOS
current-source load, and Miller compensation (1.5 pF MIM with a triode-NMOS zero resistor). buffer is one
buffer_amp with INN tied to OUT. Tail steering: one 2 uA PMOS tail feeds the PMOS pair and a PMOS steering
pair (XMSA/XMSB, gate on vsw = VDD - Vsg of the small diode XMB10); as the input nears vsw the tail moves
into the steering pair, whose drain current is mirrored 1:1 into the NMOS tail; a ~35 nA bleed (XMB11) keeps
that mirror from starving. So the PMOS pair alone works (the NMOS pair holds a constant ~2% share, the bleed)
from 0.3 V up to the handover (half the tail at ~0.87 V at ss_cold, ~1.1 V at tt and ss_hot, ~1.38 V at
ff_hot) and only the NMOS pair above it: the reset level and the injection span (0.40..0.80 V) see one pair
(at ss_cold the NMOS pair takes ~25% by 0.80 V), and the PMOS tail never starves (the steering clamps its
drain). Bias: the bias mirror sinks IB_BUF = 1 uA out of IB from the PMOS diode XMB0; every other current
is mirrored from it (no self-biasing). Nominal currents: diode 1, bias legs 5 x 0.5, tail 2 (PMOS pair or,
through the steering mirror, NMOS pair), fold sources 2 x 3, output 8 uA: ~19.5 uA nominal, 16-17 uA as
simulated. Designed against the SKY130 tt/ss/ff models at 1.71..1.89 V, -20..85 C, for open-loop gain
>= 60 dB over IN = 0.3..1.5 V at 1.71 V, ss, -20 C, an offset flat over 0.40..0.80 V (the range-ratio
calibration) and unity-gain phase margin >= 60 deg into 2 pF.

Open: its 5 mV settling (324 to 459 ns against 300), its 1 V recovery (1.17 to 1.60 us against 1 us) and its
output noise (161 to 227 uV against ~130) miss their budgets at the locked corners and the crossings (no locked
row; listed in signoff/pending as blocks:buffer_settling). A 1.0 pF Miller capacitor meets the settling at ss_cold but
leaves 56.8 deg of margin at ff, 1.71 V, 85 C (doc/failures.md 28).
