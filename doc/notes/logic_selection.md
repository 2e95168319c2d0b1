# Counter selection in tdc_logic

## 1 Rule

Each event captures two coarse counts on its CAPTURE edge, one from the counter on the rising edge of clk_ref and one from the register that copies it on the falling edge. The interpolator code then picks the count whose clock edge lay far from the event. The rule is built on one timing assumption: the counter lag (tap-0 crossing to the counter outputs changing, through the converter, OUTBUF and clock-to-output) minus the CAPTURE skew (sampler clock edge to CAPTURE at the capture registers) lies between 0.0 and 1.0 ns, with a REF duty of 45 to 55 %.

The table below gives the count that each code reads.

| Code | Count used | Nearest counter edge |
|---|---|---|
| 0 to 5 | falling-edge count plus one | 300 ps |
| 6 to 13 | rising-edge count | 500 ps |
| 14 and 15 | falling-edge count | 300 ps |

The falling-edge count lags by one for codes 0 to 5 because the last falling edge before the event belongs to the previous cycle.

## 2 Verification

The logic bench sweeps each event over 4 ns in 10 ps steps at lags of -150, 0, 500, 1000 and 1150 ps and at duties of 45 and 55 %, so the two ends of the window are checked with 150 ps to spare. Run with `+margin`, the same bench sweeps the lag from -600 to 1600 ps in 40 ps steps and gave no failure from -280 to 1480 ps at 45 % duty and from -480 to 1280 ps at 55 %. On this bench's clock, whose duty is REF's, the rule therefore holds from -280 to 1280 ps. The line's CLK_REF is high for longer than REF, which takes most of that margin at the upper end at ss_cold with REF at 55 % duty.

## 3 Other windows

If the transistor benches place the difference elsewhere, the rule moves with it. For a window starting 250 or 500 ps later, both code limits (LAST_EARLY_CODE, LAST_RISE_CODE) rise by one or two. A window starting 750 ps or more later wraps code 0 onto the rising-edge count, which then needs its own correction.

Runs: unless a paragraph names its run, the figures here are from schematic simulations (single-bench `signoff sim` runs and scratch decks) made on the design as it stood when this note was first committed (8b725db, 2026-12-24); where the README's CI run gives a figure of the same row, that run supersedes them.
