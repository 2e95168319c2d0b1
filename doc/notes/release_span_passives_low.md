# Release span past 3.7 ns at ss_passives_low

The crossing run of commit bb1e8cc (2026-12-25, `make crossings`, run folder build/crossings) gave a
span of 3.753 ns at RSTI's release in the power_up bench at ss_passives_low, against the
power_up_release_span row's 3.7 ns. The line still locked there (1.007 periods). The CI run of
e4e1a33 had given 3.639 ns at ff_cold, the worst sign-off corner, and the tdc bench parked at
3.43 ns there, above the 2.4 to 3.4 ns that the park centring aims for.

The converter change of e4e1a33 made the copies on taps 1 to 15 present the converter's input
capacitance, 2.45 fF against 1.76 fF before. Each cell's load grew, so at the same park current the
parked line got about 0.1 ns slower.

C_SC sets I_PARK = C_SC f_REF (VDD - VPARK). Its side went from 11.5 to 12.0 um, 9 % more
capacitance, which gave the following (`signoff sim`, 2026-12-25, working tree after bb1e8cc).

| Figure | Corner | C_SC 11.5 um | C_SC 12.0 um | Run |
|---|---|---|---|---|
| power_up_release_span | ss_passives_low | 3.753 ns | 3.549 ns | build/t9_pu_spl |
| power_up_release_span | ff_cold | 3.639 ns | 3.408 ns | build/t9_pu_ffc |
| power_up_release_span | ss_hot | 3.117 ns | 2.932 ns | build/t9_pu_ssh |
| tdc park | ff_cold | 3.430 ns | 3.197 ns | build/t9_tdc_ffc |
| park_stability | ff_cold | 70.37 deg | 70.37 deg | build/t9_pu_ffc |
| bias_startup | ss_hot | 72.03 ns | 70.35 ns | build/t9_bs_ssh |
| loop_gain_min, loop_gain_max | ss_hot | 0.169, 0.188 | 0.164, 0.188 | build/t9_bs_ssh |

The figures at 11.5 um are from the CI run of e4e1a33, except ss_passives_low, which is from the
crossing run. The CI run of e0d35db then gave a release span of 2.93 to 3.41 ns and a tdc park of
2.83 to 3.20 ns over the sign-off corners. The larger park current takes headroom from the parked tails at
ss_cold, where stack_headroom fell from 63.1 to 52.8 mV, 2.8 mV above its 50 mV limit.
