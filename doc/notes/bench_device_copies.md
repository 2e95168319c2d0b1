# Bench device copies left at old sizes

Two benches hold their own copies of circuit devices, and both had kept sizes from before the
circuits were resized.

The headroom bench reads the drawn line's tail and pair through probe devices driven from the line's
nodes. Its probes were a 36 um tail and a 4 um pair, while the cell has had a 48 um tail and a 2 um pair
since the tail headroom repair. The probes see the line's own node voltages, so only VDSAT moved with
the sizes. They now take the cell's sizes, including its six 8 um tail fingers.

The cp_buffer bench loads the charge pump's dummy node with the pump's idle source and sink and their
steering switches. They were at 2 and 4 um, against 16 um for the pump's mirrors and 4 and 2 um for
its switches. They now match the pump.

The figures moved as follows (2026-12-25, `signoff sim`, commit 764d813).

| Figure | Old copies | Copies at the circuits' sizes | Run |
|---|---|---|---|
| stack_headroom at ss_cold | 68.2 mV | 65.2 mV | build/t7_head_ssc, build/t8_head_ssc |
| cp_buffer_stability, worst of four corners | 91.6 deg (CI run of 78e9f77) | 92.1 deg at ss_hot | build/t8_cpb |

Both rows are still met. A unit test (test_bench_copies) now compares these copies with their
schematics' sizes, and fails on the old decks (nine of its cases).
