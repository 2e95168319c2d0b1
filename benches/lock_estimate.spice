* ---------------------------------------------------------------------------
* lock_estimate.spice   V_CTRL lock estimate of the block benches
* ---------------------------------------------------------------------------
* Fitted on supply and temperature at the sign-off corners, where the slow
* process comes with the low supply and the fast with the high. The process
* index is +1 at ss and -1 at ff. Its term is zero at the sign-off corners
* and corrects the estimate only where process and supply part.
.param process_index = {sw_vth0_sky130_fd_pr__nfet_01v8/0.015}
.func vctrl_estimate(supply, celsius) {0.564 + 0.002*(celsius + 40) + 1.44*(supply - 1.62)
+ - 0.085*(process_index + (supply - 1.8)/0.18)}
