nakvel_sram16x16 march: preset one pattern, write the other, read it back
.include benches/macro_harness.sp
.include benches/march_stimulus.sp
* The default solver spends most of each time point factoring this
* matrix, so the macro runs under KLU.
.option klu
* Most of the array is idle in any cycle, so device bypass cuts the load
* time by about 45 % with the same time points and figures.
.option bypass=1
* Trapezoidal integration rang on q and on the supply currents between
* large steps: with it the access time at ss_cold read 8 % and the read
* energy 6 % away from a run with a 50 ps step (doc/design-notes.md).
.option method=gear
vphase phase 0 {phase}

* The step is held to 0.2 ns, as in first_read. Breakpoints every 0.1 ns
* in each read window gave access times 0.6 to 2.2 % shorter, with a sixth
* to a third more Newton iterations (doc/design-notes.md). The checker
* samples each read from the buffered clock edge, so the run goes 2 ns past
* the last cycle.
.control
tran 0.2n 732n
write march.raw
rusage all
.endc
.end
