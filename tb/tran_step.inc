* Largest time step of the full-macro transients
* At 1.2 and 1.32 V a 0.2 ns step gives the same decisions as 0.15 ns, with P - N within 0.02 LSB
* before each one. At 1.08 V the first conversion after an idle refresh moved with the time grid
* at 0.2 ns (ff_hot_low), so the low-supply corners keep 0.15 ns. doc/ci_time.md has the runs.
.param tmax={vdd > 1.1 ? 0.2n : 0.15n}
