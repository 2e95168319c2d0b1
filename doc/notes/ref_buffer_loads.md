# REF buffer skew under its real loads

With every stage that the input buffer drives in the IP on its bench (the delay line, reset_stretch
and park_bias), the skew between its two outputs was 30.7 ps at tt and 55.2 ps at ss_cold
(input_buffer bench, `signoff sim`, 2026-12-25), against the project's 5 ps. reset_stretch's REF input
and park_bias's gated clock hung on OUT alone, or more on OUT than on OUTB, so OUT rose late.

reset_stretch and park_bias now take REF from ref_tap, two equal inverters on OUT and OUTB, so the
buffer's outputs carry equal loads. That left 6.6 ps at tt and 15.1 ps at ss_cold, the buffer's own
imbalance between its pass-gate path (OUT) and its inverter path (OUTB). The OUT driver's pull-up was
widened to 2.12 um and the OUTB driver's to 1.82 um, which gave a worst edge of 0.7 to 5.0 ps over the
four corners on the same bench. The ff_cold and ss_cold falling edges sit at 4.9 and 5.0 ps, close
to the row.
