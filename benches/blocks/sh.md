# sh: block bench results (schematic, run by benches/blocks/run.sh)

Transmission-gate S/H, `circuits/sh.sp` (design note: `doc/sh.md`). Every figure below is a schematic simulation
of the file as it stands, by `benches/blocks/run.sh CORNER benches/blocks/sh_track.sp` (Ron, settling) and
`... sh_frame.sp` (pedestal, stress), at the four locked corners and the seven crossings of run.sh's table.
Both decks drive IN from the level through 5 kOhm with 1 pF on IN (the OTA's output and the CTIA node), SH through
200 Ohm with 2 ns edges, and load OUT with 10 fF (the buffer's input and the hold wire); Gear, reltol 1e-5.

- sh_track: Ron = V(OUT) - V(IN) for 1 A at 1 Hz into OUT, with SH high, at 0.30..1.50 V in 0.05 V steps. Then 51
  input steps of 1.2 us, into every level 0.3..1.5 V (0.1 V apart) from 0.3 V and from 1.5 V, and into 0.3 and 1.5 V
  from every level; settling = last time |V(OUT) - level| > 0.1 mV after the step.
- sh_frame: 13 frames of 2.5 us: IN steps from 0.4 V to the level (0.3..1.5 V), SH falls 1.5 us later, IN returns
  to 0.4 V 0.1 us after the hold edge (as the CTIA does at reset), the held level is read 0.3 us after the edge
  (the ADC's read), SH rises 0.4 us after the edge. Pedestal = held level less V(IN) 1 ns before the hold edge; the
  line is a least-squares fit over 0.4..1.4 V. Stress = for each device, the largest voltage between any two of
  its terminals (max less min of d, g, s, b; both plates of C_h) over the whole run, every edge included.

| figure | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_rcl | ff_hot_rch | budget |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Ron at 0.30 V (kOhm) | 0.7 | 0.8 | 1.0 | 0.6 | 0.8 | 0.6 | 0.8 | 0.7 | 1.0 | 0.8 | 0.6 | |
| Ron at 0.60 V (kOhm) | 1.2 | 1.8 | 2.0 | 0.9 | 1.3 | 1.1 | 1.4 | 1.7 | 1.9 | 1.8 | 0.9 | |
| Ron at 0.80 V (kOhm) | 2.7 | 14.0 | 6.5 | 1.3 | 2.7 | 3.8 | 3.2 | 15.3 | 4.9 | 14.0 | 1.3 | |
| Ron at 0.90 V (kOhm) | 5.7 | 95.9 | 10.5 | 1.7 | 3.7 | 16.6 | 5.8 | 25.9 | 5.2 | 95.9 | 1.7 | |
| Ron at 1.00 V (kOhm) | 7.5 | 45.0 | 6.9 | 2.1 | 3.5 | 58.0 | 6.5 | 8.5 | 3.7 | 45.0 | 2.1 | |
| Ron at 1.20 V (kOhm) | 3.0 | 4.8 | 3.0 | 2.1 | 2.1 | 5.8 | 3.1 | 2.7 | 2.2 | 4.8 | 2.1 | |
| Ron at 1.50 V (kOhm) | 1.6 | 1.8 | 1.7 | 1.4 | 1.3 | 1.8 | 1.7 | 1.4 | 1.4 | 1.8 | 1.4 | |
| Ron max over 0.3..1.5 V (kOhm) | 7.6 | 97.0 | 10.5 | 2.4 | 3.8 | 58.0 | 6.9 | 29.2 | 5.4 | 97.0 | 2.4 | |
| Ron max x 0.51 pF (ns) | 3.9 | 49.5 | 5.3 | 1.2 | 1.9 | 29.6 | 3.5 | 14.9 | 2.8 | 49.5 | 1.2 | <= 100 |
| worst settling to 0.1 mV after a step (ns) | 82 | 472 | 96 | 70 | 70 | 248 | 80 | 142 | 76 | 362 | 78 | <= 1000 |
| level of that step (V) | 1.0 | 0.9 | 0.9 | 1.5 | 1.5 | 1.0 | 1.0 | 0.9 | 0.8 | 0.9 | 1.5 | |
| worst error 1 us after a step (mV) | 0.00003 | 0.00004 | 0.00003 | 0.00004 | 0.00003 | 0.00006 | 0.00003 | 0.00003 | 0.00003 | 0.00004 | 0.00004 | <= 0.1 |
| pedestal at 0.3 V (mV) | 0.006 | -0.005 | -0.007 | 0.025 | -0.003 | 0.036 | 0.031 | -0.035 | -0.046 | 0.000 | -0.000 | |
| pedestal at 0.4 V (mV) | -0.007 | -0.012 | -0.015 | -0.001 | -0.024 | 0.023 | 0.019 | -0.045 | -0.063 | -0.013 | -0.015 | |
| pedestal at 0.6 V (mV) | -0.030 | -0.019 | -0.033 | -0.051 | -0.066 | 0.006 | -0.001 | -0.063 | -0.104 | -0.026 | -0.045 | |
| pedestal at 0.8 V (mV) | -0.057 | -0.025 | -0.055 | -0.089 | -0.093 | -0.001 | -0.019 | -0.090 | -0.130 | -0.033 | -0.072 | |
| pedestal at 1.0 V (mV) | -0.071 | -0.041 | -0.064 | -0.093 | -0.087 | -0.015 | -0.027 | -0.099 | -0.122 | -0.053 | -0.077 | |
| pedestal at 1.2 V (mV) | -0.060 | -0.044 | -0.057 | -0.077 | -0.066 | -0.017 | -0.021 | -0.088 | -0.101 | -0.048 | -0.068 | |
| pedestal at 1.4 V (mV) | -0.043 | -0.030 | -0.038 | -0.050 | -0.042 | -0.000 | -0.003 | -0.068 | -0.074 | -0.018 | -0.051 | |
| pedestal at 1.5 V (mV) | -0.029 | -0.016 | -0.021 | -0.033 | -0.161 | 0.014 | 0.014 | -0.049 | -0.090 | 0.009 | -0.042 | |
| pedestal slope over 0.4..1.4 V (mV/V) | -0.042 | -0.029 | -0.030 | -0.046 | -0.010 | -0.030 | -0.027 | -0.031 | -0.004 | -0.020 | -0.037 | (a gain error) |
| pedestal's departure from its line, 0.4..1.4 V (mV) | 0.026 | 0.014 | 0.023 | 0.041 | 0.037 | 0.017 | 0.022 | 0.025 | 0.037 | 0.026 | 0.025 | <= 0.1 |
| held level's move while IN returns to 0.4 V, worst (mV) | 0.002 | 0.001 | 0.003 | 0.006 | 0.162 | 0.002 | 0.004 | 0.002 | 0.047 | 0.002 | 0.004 | |
| largest terminal-pair voltage of any device (V) | 1.840 | 1.772 | 1.747 | 1.921 | 1.744 | 1.753 | 1.741 | 1.767 | 1.752 | 1.772 | 1.921 | <= VDD + 0.1 |
| device | XDN | XMP | XDN | XDN | XDN | XMP | XDN | XDN | XDN | XI3P | XDN | |
| VDD + 0.1 (V) | 1.90 | 1.81 | 1.81 | 1.99 | 1.81 | 1.81 | 1.81 | 1.81 | 1.81 | 1.81 | 1.99 | |

Met at every corner and crossing: settling to 0.1 mV in <= 472 ns (ss_cold, a step into 0.9 V), the pedestal
within 0.041 mV of its line (ff_hot), and no terminal pair beyond VDD + 0.1 V (the closest, 38 mV under, is XMP's
gate-to-bulk at ss_cold, when GP undershoots VSS at the hold edge). The largest pair is always a gate edge's overshoot
past a rail; between edges the gates sit at the rails and the signal between them.

The held level's move at ff_lowv_hot (0.16 mV) and fs_hot (0.05 mV) is at the 1.5 V level only (0.014 and
0.005 mV at 1.4 V): XMP leaks in hold once IN has returned to 0.4 V, because its gate (VDD = 1.71 V) is only 0.21 V
above OUT; both crossings have the kit's fast PMOS at 85 C (at ff_hot, VDD 1.89 V, the move is 0.006 mV). The move is
inside the pedestal read at +0.3 us; the 1.5 V point lies outside the 0.4..1.4 V fit.

Mismatch (kit's _mm section, `SEED=N benches/blocks/run.sh ...`), six seeds: sh_frame at tt, pedestal's departure
from its line 0.018..0.042 mV, slope -0.14..+0.06 mV/V; sh_track at ss_cold, Ron max 70..124 kOhm, worst settling
306..575 ns.

Rerun: `benches/blocks/run.sh CORNER benches/blocks/sh_track.sp` and `... sh_frame.sp`.
